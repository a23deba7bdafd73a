* trim logic block bench: search against a stand-in comparator, then a forced code
.include ldo_trim_logic.spice

.param vdd=1.8
.param offset=-13.7m
.csparam vdd={vdd}
.csparam offset={offset}

Vvin vin 0 {vdd}

* stimulus
Vclk clk_drive 0 pulse(0 {vdd} 8u 2n 2n 498n 1u)
Rclk clk_drive clk 100
Vrst rst_drive 0 pwl(0 0 1u 0 1.002u {vdd})
Rrst rst_drive rst_n 1k
Vstart start_drive 0 pwl(0 0 10.2u 0 10.202u {vdd} 11.2u {vdd} 11.202u 0)
Rstart start_drive start 1k
Vforce force_drive 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0)
Rforce force_drive force 1k
Vcode4 code_in4_drive 0 {vdd}
Vcode3 code_in3_drive 0 0
Vcode2 code_in2_drive 0 {vdd}
Vcode1 code_in1_drive 0 {vdd}
Vcode0 code_in0_drive 0 0
Rcode4 code_in4_drive code_in4 1k
Rcode3 code_in3_drive code_in3 1k
Rcode2 code_in2_drive code_in2 1k
Rcode1 code_in1_drive code_in1 1k
Rcode0 code_in0_drive code_in0 1k

Xlogic vin 0 clk rst_n start force code_in4 code_in3 code_in2 code_in1 code_in0 cmp_out
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ half cmp_en cmp_clk done code4 code3 code2 code1 code0 ldo_trim_logic

* output loads
Csel0 sel0 0 5f
Csel1 sel1 0 5f
Csel2 sel2 0 5f
Csel3 sel3 0 5f
Csel4 sel4 0 5f
Csel5 sel5 0 5f
Csel6 sel6 0 5f
Csel7 sel7 0 5f
Csel8 sel8 0 5f
Csel9 sel9 0 5f
Csel10 sel10 0 5f
Csel11 sel11 0 5f
Csel12 sel12 0 5f
Csel13 sel13 0 5f
Csel14 sel14 0 5f
Csel15 sel15 0 5f
Csel16 sel16 0 5f
Csel17 sel17 0 5f
Csel18 sel18 0 5f
Csel19 sel19 0 5f
Csel20 sel20 0 5f
Csel21 sel21 0 5f
Csel22 sel22 0 5f
Csel23 sel23 0 5f
Csel24 sel24 0 5f
Csel25 sel25 0 5f
Csel26 sel26 0 5f
Csel27 sel27 0 5f
Csel28 sel28 0 5f
Csel29 sel29 0 5f
Csel30 sel30 0 5f
Csel31 sel31 0 5f
Chalf half 0 5f
Ccmp_en cmp_en 0 5f
Ccmp_clk cmp_clk 0 5f
Cdone done 0 5f
Ccode4 code4 0 5f
Ccode3 code3 0 5f
Ccode2 code2 0 5f
Ccode1 code1 0 5f
Ccode0 code0 0 5f

* Comparator stand-in: VOUT moves 3 mV per code and half a code lower while HALF is high, so the search
* should end on the code nearest to the offset.
Bselected selected 0 V=(1*v(sel1) + 2*v(sel2) + 3*v(sel3) + 4*v(sel4) + 5*v(sel5) + 6*v(sel6) + 7*v(sel7) +
+ 8*v(sel8) + 9*v(sel9) + 10*v(sel10) + 11*v(sel11) + 12*v(sel12) + 13*v(sel13) + 14*v(sel14) + 15*v(sel15) +
+ 16*v(sel16) + 17*v(sel17) + 18*v(sel18) + 19*v(sel19) + 20*v(sel20) + 21*v(sel21) + 22*v(sel22) +
+ 23*v(sel23) + 24*v(sel24) + 25*v(sel25) + 26*v(sel26) + 27*v(sel27) + 28*v(sel28) + 29*v(sel29) +
+ 30*v(sel30) + 31*v(sel31))/vdd
Bhot hot 0 V=(v(sel0) + v(sel1) + v(sel2) + v(sel3) + v(sel4) + v(sel5) + v(sel6) + v(sel7) + v(sel8) +
+ v(sel9) + v(sel10) + v(sel11) + v(sel12) + v(sel13) + v(sel14) + v(sel15) + v(sel16) + v(sel17) +
+ v(sel18) + v(sel19) + v(sel20) + v(sel21) + v(sel22) + v(sel23) + v(sel24) + v(sel25) + v(sel26) +
+ v(sel27) + v(sel28) + v(sel29) + v(sel30) + v(sel31))/vdd
Bvout vout_estimate 0 V=1.4 + 3m*(v(selected) - 16) + offset - 1.5m*v(half)/vdd
Bcmp cmp_out 0 V=v(vout_estimate) < 1.4 ? vdd : 0

.control
tran 10n 100u

* forced code with the clock stopped
meas tran reset_code find v(selected) at=1.5u
meas tran forced_sel find v(selected) at=4u
meas tran forced_hot find v(hot) at=4u
meas tran forced_half find v(half) at=4u
meas tran forced_cmp_en find v(cmp_en) at=4u

* search result
let last = length(time) - 1
let high = vdd/2
let bits = (v(code4) gt high)*16 + (v(code3) gt high)*8 + (v(code2) gt high)*4 + (v(code1) gt high)*2 + (v(code0) gt high)
let code = bits[last]
let selected_code = v(selected)[last]
let done_level = v(done)[last]
let nearest = 16 + floor(-offset/3m + 0.5)
let nearest = nearest*(nearest gt 0)
let nearest = nearest - (nearest gt 31)*(nearest - 31)
echo "code = $&code"
echo "nearest = $&nearest"
echo "selected_code = $&selected_code"
echo "done_level = $&done_level"
meas tran search_end when v(done)=0.9 rise=1

if code ne nearest
  echo "error: the search ended on code $&code, the nearest is $&nearest"
  quit 1
end
if forced_sel ne 22 or forced_hot ne 1
  echo "error: the forced code does not select line 22 alone"
  quit 1
end
.endc
.end
