* tester pins of the trim logic other than clk, rst_n and start, which the deck drives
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
