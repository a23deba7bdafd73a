start-up from enable, static clock, code forced after an asynchronous reset
.include design/ldo_analog.spice
.include design/ldo_trim_logic.spice
.include benches/fixture.spice
.include benches/logic.spice
.param code=22

* enable at 10 us with a 10 ns edge; reset released at 2 us; the clock never runs
Ven en_src 0 pulse(0 {vdd} 10u 10n 10n 1 2)
Ren en_src en 1k
Vclk clk_src 0 dc 0
Rclk clk_src clk 100
Vrst rst_src 0 pulse(0 {vdd} 2u 10n 10n 1 2)
Rrst rst_src rst_n 1k
Vstart start_src 0 dc 0
Rstart start_src start 1k
Cpins2 clk 0 5f

.control
* the slowest corner settles 110 us after EN, so 200 us still leaves 80 us of settled tail
tran 0.2u 200u
wrdata startup.dat v(vout) v(en)
meas tran vout_final avg v(vout) from=170u to=200u
meas tran sel22_v avg v(sel22) from=170u to=200u
meas tran half_v avg v(half) from=170u to=200u
meas tran cmp_en_v avg v(cmp_en) from=170u to=200u
.endc
.end
