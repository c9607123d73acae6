CONFIG        := signoff/skystrobe.toml
VENV          := .venv
PYTHON        := $(CURDIR)/$(VENV)/bin/python
SYSTEM_PYTHON ?= python3
TOOLS         := signoff ngspice iverilog verilator magic
LOCK_OUT      := build/lock
LOCK_CONFIG   := $(LOCK_OUT)/skystrobe_long.toml
LOCK_MINUTES  := 120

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
# The loop benches need about an hour a corner on one core, over the 30 minutes that sign-off
# allows them, so these targets run them from a copy of the configuration with a longer bound.
$(LOCK_CONFIG): $(CONFIG)
	mkdir -p $(LOCK_OUT)
	sed 's/^minutes = 30$$/minutes = $(LOCK_MINUTES)/' $(CONFIG) > $@

# The transistor loop at tt, with its progress shown as it runs, and its lock transient plotted.
lock: env tools rtl $(LOCK_CONFIG)
	benches/follow.sh $(LOCK_OUT)/loop signoff sim $(LOCK_CONFIG) loop --corner tt --out $(LOCK_OUT)/loop
	$(PYTHON) benches/plot_lock.py $(LOCK_OUT)/loop/spec/loop/tt/loop.npz doc/plots/lock_tt.png

# The settling run started 5% of a period early, the other side of the window from sign-off's start.
lock-early: env tools rtl $(LOCK_CONFIG)
	benches/follow.sh $(LOCK_OUT)/early signoff sim $(LOCK_CONFIG) settle --corner tt -D settle_start=-0.05 --out $(LOCK_OUT)/early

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
