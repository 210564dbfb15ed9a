BUILD := ../build
COSIM := $(BUILD)/cosim/fdc_cosim.so
FDC_SOURCES := fdc_cosim.sv fdc_logic.sv

.PHONY: all test

all: $(COSIM)

# D_COSIM LIBRARY
$(COSIM): $(FDC_SOURCES) ../scripts/build_cosim.tcl
	tclsh ../scripts/build_cosim.tcl

# TESTBENCHES
test: $(BUILD)/rtl/fdc_logic_tb.vvp
	vvp -n $<

$(BUILD)/rtl/fdc_logic_tb.vvp: fdc_logic.sv tb/fdc_logic_tb.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $^
