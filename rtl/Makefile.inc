RTL_SOURCES    := $(wildcard rtl/*.sv)
RTL_WRAPPER    := benches/cosim/loop_logic.v
RTL_TESTBENCH  := tests/rtl/tb_pll_logic.sv
RTL_PARAMETERS ?=
IVERILOG       ?= iverilog
VVP            ?= vvp

.PHONY: rtl rtl-test rtl-parameters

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

# SELF-CHECKING TESTBENCH
build/rtl/tb_pll_logic.vvp: $(RTL_TESTBENCH) $(RTL_WRAPPER) $(RTL_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s tb_pll_logic -o $@ $(RTL_TESTBENCH) $(RTL_WRAPPER) $(RTL_SOURCES)

rtl-test: build/rtl/tb_pll_logic.vvp
	$(VVP) -n build/rtl/tb_pll_logic.vvp
