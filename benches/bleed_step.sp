light-load step 0.2 to 1 mA and back, as the bleed's control answers it, code 16 forced
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k
.param iload=0.2m istep=0.8m edge=2u

* Below the floor the bleed gives back what the load takes, so its control moves by the step and the pass
* current returns to the floor. The extra load is a conductance ramped over the edge, as in the load step.
Vstep step 0 pwl(0 0 5u 0 {5u+edge} 1 {35u+edge} 1 {35u+2*edge} 0)
Bstep vout 0 i = v(vout)*v(step)*{istep/1.4}

.control
tran 50n 65u
wrdata bleed_step.dat v(xanalog.xcore.xbleed.ctrl) v(vout)

* peak excursion of the control over its final move, each way; 1 is a response without overshoot
meas tran ctrl_start avg v(xanalog.xcore.xbleed.ctrl) from=3u to=5u
meas tran ctrl_held avg v(xanalog.xcore.xbleed.ctrl) from=30u to=35u
meas tran ctrl_end avg v(xanalog.xcore.xbleed.ctrl) from=60u to=65u
meas tran ctrl_up max v(xanalog.xcore.xbleed.ctrl) from=5u to=35u
meas tran ctrl_down min v(xanalog.xcore.xbleed.ctrl) from=35u to=65u
let peak_ratio_on = (ctrl_up - ctrl_start)/(ctrl_held - ctrl_start)
let peak_ratio_off = (ctrl_held - ctrl_down)/(ctrl_held - ctrl_end)
let peak_ratio = peak_ratio_on*(peak_ratio_on ge peak_ratio_off) + peak_ratio_off*(peak_ratio_on lt peak_ratio_off)
let control_step_v = ctrl_held - ctrl_start
meas tran vout_min min v(vout) from=5u to=35u
meas tran vout_max max v(vout) from=35u to=65u
print control_step_v
* A control that never moves (a bleed stuck off or at a rail) gives ratios near 0/0, so the figure stands only
* when the control has moved by 50 mV or more.
if control_step_v > 0.05
  print peak_ratio_on peak_ratio_off peak_ratio
else
  echo "bleed_step: the control did not move"
end
.endc
.end
