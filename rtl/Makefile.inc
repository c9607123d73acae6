RTL_SOURCES    := $(wildcard rtl/*.sv)
RTL_WRAPPER    := benches/cosim/loop_logic.v
RTL_PARAMETERS ?=
IVERILOG       ?= iverilog
VVP            ?= vvp

.PHONY: rtl rtl-test rtl-parameters logic-bench

# CO-SIMULATION IMAGE
# Parameters reach the wrapper as RTL_PARAMETERS, for example
# RTL_PARAMETERS="-P loop_logic.GAIN_INIT=46792704". The stamp file changes only when
# they do, so a new set rebuilds the image and an unchanged one does not.
rtl: build/rtl/loop_logic.vvp

build/rtl/loop_logic.parameters: rtl-parameters
	@mkdir -p build/rtl
	@echo '$(RTL_PARAMETERS)' | cmp -s - $@ || echo '$(RTL_PARAMETERS)' > $@

build/rtl/loop_logic.vvp: $(RTL_WRAPPER) $(RTL_SOURCES) build/rtl/loop_logic.parameters
	$(IVERILOG) -g2012 -s loop_logic $(RTL_PARAMETERS) -o $@ $(RTL_WRAPPER) $(RTL_SOURCES)

# SELF-CHECKING TESTBENCHES
build/rtl/tb_pll_logic.vvp: tests/rtl/tb_pll_logic.sv $(RTL_WRAPPER) $(RTL_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s tb_pll_logic -o $@ tests/rtl/tb_pll_logic.sv $(RTL_WRAPPER) $(RTL_SOURCES)

build/rtl/tb_pll_sequencer.vvp: tests/rtl/tb_pll_sequencer.sv $(RTL_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s tb_pll_sequencer -o $@ tests/rtl/tb_pll_sequencer.sv $(RTL_SOURCES)

rtl-test: build/rtl/tb_pll_logic.vvp build/rtl/tb_pll_sequencer.vvp
	$(VVP) -n build/rtl/tb_pll_logic.vvp
	$(VVP) -n build/rtl/tb_pll_sequencer.vvp

# LOGIC BENCH
# The reset test in Icarus and the bench around the block models in Verilator, as the
# sign-off bench runs them.
logic-bench:
	python3 tests/logic/logic_bench.py
