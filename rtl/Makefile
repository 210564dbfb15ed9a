BUILD := ../build
COSIM := $(BUILD)/cosim/fdc_cosim.so
FDC_SOURCES := fdc_cosim.sv fdc_logic.sv
PLL_SOURCES := pll_ctrl.sv pll_regs.sv pll_sequencer.sv band_search.sv edge_counter.sv tap_search.sv \
               fdc_sum.sv flag_sync.sv fdc_logic.sv gain_cal.sv mode_select.sv lock_detect.sv
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: all test reset lint synth

all: $(COSIM)

# D_COSIM LIBRARY
$(COSIM): $(FDC_SOURCES) ../scripts/build_cosim.tcl
	tclsh ../scripts/build_cosim.tcl

# TESTBENCHES
test: $(BUILD)/rtl/fdc_logic_tb.vvp $(BUILD)/rtl/pll_ctrl_tb.vvp
	vvp -n $(BUILD)/rtl/fdc_logic_tb.vvp
	vvp -n $(BUILD)/rtl/pll_ctrl_tb.vvp

$(BUILD)/rtl/fdc_logic_tb.vvp: fdc_logic.sv tb/fdc_logic_tb.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/pll_ctrl_tb.vvp: $(PLL_SOURCES) icp_table.svh tb/pll_ctrl_tb.sv
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -o $@ $(PLL_SOURCES) tb/pll_ctrl_tb.sv

# RESET TEST
reset: $(BUILD)/rtl/pll_ctrl_reset_tb.vvp
	vvp -n $<

$(BUILD)/rtl/pll_ctrl_reset_tb.vvp: $(PLL_SOURCES) icp_table.svh tb/pll_ctrl_reset_tb.sv
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -o $@ $(PLL_SOURCES) tb/pll_ctrl_reset_tb.sv

# LINT AND SYNTHESIS
lint:
	verilator --lint-only -Wall --top-module pll_ctrl $(PLL_SOURCES)

synth:
	mkdir -p $(BUILD)/rtl
	yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang $(PLL_SOURCES); synth -top pll_ctrl; stat"
