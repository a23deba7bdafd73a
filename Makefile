# Build and check targets for the regulator macro

RTL_BUILD := build/rtl
IVERILOG  := iverilog -g2012

.PHONY: rtl logic-smoke

rtl: $(RTL_BUILD)/ldo_trim_cosim.vvp

$(RTL_BUILD)/ldo_trim_cosim.vvp: rtl/ldo_trim_ctrl.sv rtl/ldo_trim_cosim.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s ldo_trim_cosim -o $@ $^

logic-smoke: $(RTL_BUILD)/ldo_trim_ctrl_tb
	vvp -n $< > $(RTL_BUILD)/ldo_trim_ctrl_tb.log; status=$$?; cat $(RTL_BUILD)/ldo_trim_ctrl_tb.log; exit $$status

$(RTL_BUILD)/ldo_trim_ctrl_tb: tests/ldo_trim_ctrl_tb.sv rtl/ldo_trim_ctrl.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s ldo_trim_ctrl_tb -o $@ $^
