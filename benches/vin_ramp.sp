VIN ramp from 0 V with EN held high, code 16 forced
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
.param ramp=300u

* EN tied high through 1 kOhm to the ramping supply, as an SoC that holds it high during power-up
Ren vin en 1k

* the ramp and the corner's supply, read by the control block
Vpar_ramp par_ramp 0 dc {ramp}
Vpar_vdd par_vdd 0 dc {vdd}

.control
op
let ramp_end = 5e-6 + v(par_ramp)
let stop = ramp_end + 300e-6
let settled = ramp_end + 250e-6
let step = stop/20000
let vin_final = v(par_vdd)
let ramp_us = v(par_ramp)*1e6
set ramp_end = "$&ramp_end"
set stop = "$&stop"
set settled = "$&settled"
set step = "$&step"
set ramp_us = "$&ramp_us"
alter @vsup[pwl] = [ 0 0 5e-6 0 $&ramp_end $&vin_final ]

tran $step $stop
meas tran vout_final avg v(vout) from=$settled to=$stop
meas tran vout_peak max v(vout)
let overshoot_mv = (vout_peak - vout_final)*1e3
* the last sample outside 1% of the final output, from the end of the ramp (negative: before it ends)
let outside = abs(v(vout) - vout_final) gt 0.01*vout_final
let last_outside = vecmax(time*outside)
let settle_us = (last_outside - $ramp_end)*1e6
meas tran vin_settled find v(vin) at=$&last_outside
let ramp_us = $ramp_us
print ramp_us vout_final overshoot_mv settle_us vin_settled
wrdata vin_ramp.dat v(vout) v(vin)
.endc
.end
