trim search at 5 mA from a settled operating point with EN high
.include design/ldo_analog.spice
.include design/ldo_trim_logic.spice
.include design/ldo_top.spice
.include benches/fixture_supply.spice
.include benches/tester_pins.spice
.param iload=5m force=0

* The logic's outputs only take their reset values once the transient starts, so the regulator is
* given 40 us to settle on code 16 before start: the reference soft start (15 us) is still moving at 20 us.
Ven en_src 0 dc {vdd}
Ren en_src en 1k
Vrst rst_src 0 pulse(0 {vdd} 1u 2n 2n 1 2)
Rrst rst_src rst_n 1k
Vstart start_src 0 pulse(0 {vdd} 40.2u 2n 2n 1.5u 1)
Rstart start_src start 1k

* tester clock, 1 MHz with 2 ns edges
* The logic pin's few fF behind the 100 Ohm source (a sub-ps time constant) are left out: they change no edge
* and cost the simulator about 20 time points a period.
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_src clk 100

Xtop vin 0 vout en ibias vref vtarget clk rst_n start force code_in4 code_in3 code_in2 code_in1 code_in0
+ done code4 code3 code2 code1 code0 ldo_top

.option klu
.save v(vout) v(vtarget) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
tran 100n 132u
meas tran vout_mid avg v(vout) from=35u to=39u
meas tran done_at when v(done)=0.9 rise=1
meas tran vout_trimmed avg v(vout) from=127u to=132u
meas tran vtarget_v avg v(vtarget) from=127u to=132u
meas tran code4_v avg v(code4) from=127u to=132u
meas tran code3_v avg v(code3) from=127u to=132u
meas tran code2_v avg v(code2) from=127u to=132u
meas tran code1_v avg v(code1) from=127u to=132u
meas tran code0_v avg v(code0) from=127u to=132u
let code = 16*(code4_v gt 0.9) + 8*(code3_v gt 0.9) + 4*(code2_v gt 0.9) + 2*(code1_v gt 0.9) + (code0_v gt 0.9)
let done_us = done_at*1e6
* the code and output are read from 127 us; a search that ends later than 122 us, or never, gives no error
if done_us < 122
  let error_mv = abs(vout_trimmed - vtarget_v)*1e3
else
  echo "trim: done did not rise by 122 us"
end
print code error_mv done_us
.endc
.end
