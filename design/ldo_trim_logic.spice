* Trim logic: ldo_trim_ctrl running in Icarus through d_cosim
.subckt ldo_trim_logic VIN VSS CLK RST_N START FORCE CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CMP_OUT
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ HALF CMP_EN CMP_CLK DONE CODE4 CODE3 CODE2 CODE1 CODE0

* The bridges sense and drive against ground, so VSS must be at 0 V. VIN draws no current here.

* inputs
Ain [CLK RST_N START FORCE CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CMP_OUT]
+ [d_clk d_rst_n d_start d_force d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_cmp] logic_in
.model logic_in adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=1n fall_delay=1n

* controller, node lists in the order of the ldo_trim_cosim ports
Atrim [d_clk d_rst_n d_start d_force d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_cmp]
+ [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12 d_sel13 d_sel14 d_sel15 d_sel16 d_sel17 d_sel18 d_sel19 d_sel20 d_sel21 d_sel22 d_sel23 d_sel24 d_sel25 d_sel26 d_sel27 d_sel28 d_sel29 d_sel30 d_sel31
+ d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_cmp_en d_cmp_clk d_done] trim_ctrl
.model trim_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ldo_trim_cosim.vvp"]

* outputs
Aout [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12 d_sel13 d_sel14 d_sel15 d_sel16 d_sel17 d_sel18 d_sel19 d_sel20 d_sel21 d_sel22 d_sel23 d_sel24 d_sel25 d_sel26 d_sel27 d_sel28 d_sel29 d_sel30 d_sel31
+ d_half d_cmp_en d_cmp_clk d_done d_code4 d_code3 d_code2 d_code1 d_code0]
+ [SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ HALF CMP_EN CMP_CLK DONE CODE4 CODE3 CODE2 CODE1 CODE0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n
.ends ldo_trim_logic
