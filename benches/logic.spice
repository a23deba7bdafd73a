* trim logic with its tester pins; the deck drives clk, rst_n and start
.include benches/tester_pins.spice

Xlogic vin 0 clk rst_n start force code_in4 code_in3 code_in2 code_in1 code_in0 cmp_out
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ half cmp_en cmp_clk done code4 code3 code2 code1 code0 ldo_trim_logic

