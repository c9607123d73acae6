CONFIG        := signoff/skystrobe.toml
VENV          := .venv
PYTHON        := $(CURDIR)/$(VENV)/bin/python
SYSTEM_PYTHON ?= python3
TOOLS         := signoff ngspice iverilog verilator magic
LOCK_OUT      := build/lock

# The sign-off benches call python3, so the project's environment comes first on the path.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all env tools test lock lock-early signoff clean layout

all: rtl

include rtl/Makefile.inc
include model/Makefile.inc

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
test: env tools rtl rtl-test model
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# Both loop runs at tt, side by side, with their progress shown as they go and the
# transistor run's lock transient plotted.
# The transient is plotted whether or not every row is met, and the target keeps the runs' status.
lock: env tools rtl
	benches/follow.sh $(LOCK_OUT) 2 signoff sim -j 2 $(CONFIG) loop settle --corner tt --out $(LOCK_OUT); \
	status=$$?; \
	$(PYTHON) benches/plot_lock.py $(LOCK_OUT)/spec/loop/tt/loop.npz doc/plots/lock_tt.png || status=1; \
	exit $$status

# The settling run started 5% of a period early, the other side of the window from sign-off's start.
lock-early: env tools rtl
	benches/follow.sh $(LOCK_OUT)-early 1 signoff sim $(CONFIG) settle --corner tt -D settle_start=-0.05 --out $(LOCK_OUT)-early

# DTC LAYOUT
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/dtc.spice

build/layout/dtc.gds: layout/dtc.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/dtc.tcl > build/layout/magic.log 2>&1 < /dev/null
	@grep -i "error" build/layout/magic.log && exit 1 || true
	test -s $@

# Magic's own merge writes a merged device's areas wrongly for ngspice's m, so
# the flat extraction is merged by the project's script.
build/layout/dtc.spice: build/layout/dtc.gds layout/extract.tcl layout/merge.py
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl > build/layout/extract.log 2>&1 < /dev/null
	@grep -i "error" build/layout/extract.log && exit 1 || true
	python3 layout/merge.py build/layout/dtc_flat.spice $@

signoff: env tools rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
