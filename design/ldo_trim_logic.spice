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
+ [q_sel0 q_sel1 q_sel2 q_sel3 q_sel4 q_sel5 q_sel6 q_sel7 q_sel8 q_sel9 q_sel10 q_sel11 q_sel12 q_sel13 q_sel14 q_sel15
+ q_sel16 q_sel17 q_sel18 q_sel19 q_sel20 q_sel21 q_sel22 q_sel23 q_sel24 q_sel25 q_sel26 q_sel27 q_sel28 q_sel29 q_sel30 q_sel31
+ q_half q_cmp_en q_cmp_clk q_done q_code4 q_code3 q_code2 q_code1 q_code0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n

* output drive of a small logic cell, about 2 kOhm, as in benches/bench_code.spice
Rd_sel0 q_sel0 SEL0 2k
Rd_sel1 q_sel1 SEL1 2k
Rd_sel2 q_sel2 SEL2 2k
Rd_sel3 q_sel3 SEL3 2k
Rd_sel4 q_sel4 SEL4 2k
Rd_sel5 q_sel5 SEL5 2k
Rd_sel6 q_sel6 SEL6 2k
Rd_sel7 q_sel7 SEL7 2k
Rd_sel8 q_sel8 SEL8 2k
Rd_sel9 q_sel9 SEL9 2k
Rd_sel10 q_sel10 SEL10 2k
Rd_sel11 q_sel11 SEL11 2k
Rd_sel12 q_sel12 SEL12 2k
Rd_sel13 q_sel13 SEL13 2k
Rd_sel14 q_sel14 SEL14 2k
Rd_sel15 q_sel15 SEL15 2k
Rd_sel16 q_sel16 SEL16 2k
Rd_sel17 q_sel17 SEL17 2k
Rd_sel18 q_sel18 SEL18 2k
Rd_sel19 q_sel19 SEL19 2k
Rd_sel20 q_sel20 SEL20 2k
Rd_sel21 q_sel21 SEL21 2k
Rd_sel22 q_sel22 SEL22 2k
Rd_sel23 q_sel23 SEL23 2k
Rd_sel24 q_sel24 SEL24 2k
Rd_sel25 q_sel25 SEL25 2k
Rd_sel26 q_sel26 SEL26 2k
Rd_sel27 q_sel27 SEL27 2k
Rd_sel28 q_sel28 SEL28 2k
Rd_sel29 q_sel29 SEL29 2k
Rd_sel30 q_sel30 SEL30 2k
Rd_sel31 q_sel31 SEL31 2k
Rd_half q_half HALF 2k
Rd_cmp_en q_cmp_en CMP_EN 2k
Rd_cmp_clk q_cmp_clk CMP_CLK 2k
Rd_done q_done DONE 2k
Rd_code4 q_code4 CODE4 2k
Rd_code3 q_code3 CODE3 2k
Rd_code2 q_code2 CODE2 2k
Rd_code1 q_code1 CODE1 2k
Rd_code0 q_code0 CODE0 2k
.ends ldo_trim_logic
