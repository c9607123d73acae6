CONFIG        := signoff/skystrobe.toml
VENV          := .venv
PYTHON        := $(CURDIR)/$(VENV)/bin/python
SYSTEM_PYTHON ?= python3
TOOLS         := signoff ngspice iverilog verilator

# The sign-off benches call python3, so the project's environment comes first on the path.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all env tools test lock signoff clean

all: rtl

include rtl/Makefile.inc

# PYTHON ENVIRONMENT
env: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# TOOLS
tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool (the README lists what the project needs)" >&2; exit 1; }; \
	done

# OWN TESTS
test: env tools rtl rtl-test
	$(PYTHON) -m pytest -q tests

# MAIN JOB
lock: env tools rtl
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/skystrobe.sim.loop/spec/loop/tt/lock.npz doc/plots/lock_tt.png

signoff: env tools rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
