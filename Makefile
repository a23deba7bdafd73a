# Build and check targets for the regulator macro

RTL_BUILD := build/rtl
IVERILOG  := iverilog -g2012

.PHONY: rtl

rtl: $(RTL_BUILD)/ldo_trim_cosim.vvp

$(RTL_BUILD)/ldo_trim_cosim.vvp: rtl/ldo_trim_ctrl.sv rtl/ldo_trim_cosim.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s ldo_trim_cosim -o $@ $^
