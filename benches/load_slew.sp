load step from 2 mA by istep (8 mA unless set) and back, code 16 forced
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k
.param iload=2m edge=100n istep=8m

* The extra current is a conductance that ramps over the edge time, so the clock-tree load stays resistive.
* It rises at 20 us, holds for 60 us, falls, and the run ends 60 us later.
Vstep step 0 pwl(0 0 20u 0 {20u+edge} 1 {80u+edge} 1 {80u+2*edge} 0)
Bstep vout 0 i = v(vout)*v(step)*{istep/1.4}
Vpar_edge par_edge 0 dc {edge}

.control
op
let fall = 80e-6 + v(par_edge)
let held = fall - 10e-6
let stop = fall + v(par_edge) + 60e-6
let step = stop/40000
let edge_us = v(par_edge)*1e6
set fall = "$&fall"
set held = "$&held"
set stop = "$&stop"
set step = "$&step"
set edge_us = "$&edge_us"

tran $step $stop
wrdata load_step.dat v(vout) v(step)
meas tran vout_2ma avg v(vout) from=15u to=20u
meas tran vout_10ma avg v(vout) from=$held to=$fall
meas tran vout_min min v(vout) from=20u to=$fall
meas tran vout_max max v(vout) from=$fall to=$stop
let undershoot_mv = (vout_10ma - vout_min)*1e3
let overshoot_mv = (vout_max - vout_2ma)*1e3
let edge_us = $edge_us
print edge_us undershoot_mv overshoot_mv
.endc
.end
