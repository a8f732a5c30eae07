# SAR logic targets

SC_HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
IVERILOG_FLAGS := -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.01

.PHONY: rtl logic-test

rtl: build/rtl/sar_logic.vvp

# Compile the logic with its clock-gating cells so that d_cosim needs no other file
build/rtl/sar_logic.vvp: rtl/sar_logic.sv
	@mkdir -p $(@D)
	iverilog $(IVERILOG_FLAGS) -s sar_logic -o $@ $< \
		-l $(SC_HD_VERILOG)/primitives.v -l $(SC_HD_VERILOG)/sky130_fd_sc_hd.v

logic-test: build/rtl/sar_logic.vvp
	tests/rtl/run_tests.sh
