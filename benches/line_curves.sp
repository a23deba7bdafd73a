line step: VIN from 1.71 to 1.98 V and back through the fixture's 0.5 Ohm, at 2 and 10 mA, code 16 forced
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k
.param edge=1u
Vpar_edge par_edge 0 dc {edge}

.control
* VIN rises at 20 us, holds for 100 us, falls, and the run ends 100 us later
op
let rise_end = 20e-6 + v(par_edge)
let fall = rise_end + 100e-6
let fall_end = fall + v(par_edge)
let held = fall - 10e-6
let stop = fall_end + 100e-6
let step = stop/20000
set fall = "$&fall"
set held = "$&held"
set stop = "$&stop"
set step = "$&step"
alter @vsup[pwl] = [ 0 1.71 20e-6 1.71 $&rise_end 1.98 $&fall 1.98 $&fall_end 1.71 ]

foreach load 2 10
  let rl = 1.4/($load*1e-3)
  alter rload = $&rl
  tran $step $stop
  wrdata line_step_{$load}ma.dat v(vout) v(vin)

  * largest departure from the level before each edge, rise or dip, with its sign
  meas tran vout_low avg v(vout) from=15u to=20u
  meas tran vout_high avg v(vout) from=$held to=$fall
  meas tran rise_max max v(vout) from=20u to=$fall
  meas tran rise_min min v(vout) from=20u to=$fall
  meas tran fall_max max v(vout) from=$fall to=$stop
  meas tran fall_min min v(vout) from=$fall to=$stop
  let up = (rise_max - vout_low)*1e3
  let down = (rise_min - vout_low)*1e3
  let rise_peak_{$load}ma_mv = up*(up ge -down) + down*(up lt -down)
  let up = (fall_max - vout_high)*1e3
  let down = (fall_min - vout_high)*1e3
  let fall_peak_{$load}ma_mv = up*(up ge -down) + down*(up lt -down)
  print rise_peak_{$load}ma_mv fall_peak_{$load}ma_mv
end
.endc
.end
