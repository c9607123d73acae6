MODEL_PACKAGE := model/model_pkg.sv
MODEL_SOURCES := $(MODEL_PACKAGE) $(filter-out $(MODEL_PACKAGE),$(wildcard model/*.sv))
MODEL_RTL     := $(wildcard rtl/*.sv)
MODEL_HARNESS := model/harness/harness.sv
MODEL_HOST    := model/harness/main.cpp sw/skystrobe.c
MODEL_BINARY  := build/model/loop
VERILATOR     ?= verilator
PYTHON        ?= python3

.PHONY: model model-test

# VERILATED LOOP
# One binary serves every parameter set, which it reads at run time (+model_params=FILE).
model: $(MODEL_BINARY)

$(MODEL_BINARY): $(MODEL_SOURCES) $(MODEL_RTL) $(MODEL_HARNESS) $(MODEL_HOST) sw/skystrobe.h model/Makefile.inc
	@mkdir -p build/model
	$(VERILATOR) --cc --exe --build --timing -j 1 --timescale 1ps/1fs -Wno-fatal -Wno-lint -Wno-style \
		--top-module harness --Mdir build/model/obj -o ../loop \
		-CFLAGS "-O2 -I$(CURDIR)/sw" \
		$(MODEL_SOURCES) $(MODEL_RTL) $(MODEL_HARNESS) $(abspath $(MODEL_HOST))

# OWN TESTS
model-test: model
	$(PYTHON) -m pytest -q tests/test_model_blocks.py tests/test_model_spectrum.py tests/test_model_step.py \
		tests/test_model_driver.py tests/test_model_loop.py tests/test_model_start.py
