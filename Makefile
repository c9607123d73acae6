PYTHON ?= python3
CONFIG := signoff/skystrobe.toml

.PHONY: all test lock signoff plots clean

all: rtl

include rtl/Makefile.inc

# OWN TESTS
test: rtl rtl-test
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# The typical-corner lock on transistors, with its lock transient.
lock: rtl
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/skystrobe.sim.loop/spec/loop/tt/lock.npz doc/plots/lock_tt.png

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
