* trim logic with its tester pins; the deck drives clk, rst_n and start
.param force=1

* forced code, held by the tester through 1 kOhm
Vforce force_src 0 dc {force*vdd}
Rforce force_src force 1k
Vcode4 code4_src 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
Vcode3 code3_src 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
Vcode2 code2_src 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1 code1_src 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0 code0_src 0 dc {vdd*(code-2*floor(code/2))}
Rcode4 code4_src code_in4 1k
Rcode3 code3_src code_in3 1k
Rcode2 code2_src code_in2 1k
Rcode1 code1_src code_in1 1k
Rcode0 code0_src code_in0 1k
Cpins force 0 5f

Xlogic vin 0 clk rst_n start force code_in4 code_in3 code_in2 code_in1 code_in0 cmp_out
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ half cmp_en cmp_clk done code4 code3 code2 code1 code0 ldo_trim_logic

