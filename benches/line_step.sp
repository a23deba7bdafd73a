line step 1.71 -> 1.98 -> 1.71 V with 1 us edges through the fixture's 0.5 Ohm, 2 mA load, code 16 forced
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k

.control
* 2 mA, where the loop is slowest; each level is held for 50 us
alter rload = 700
alter @vsup[pwl] = [ 0 1.71 5e-6 1.71 6e-6 1.98 56e-6 1.98 57e-6 1.71 107e-6 1.71 ]
op
let vout_2ma = v(vout)
print vout_2ma
if abs(vout_2ma - 1.4) > 0.05
  echo "line_step: VOUT is not regulated at 2 mA"
  quit 1
end

save vout vsup
tran 0.1u 107u
wrdata line_step.dat v(vout) v(vsup)
.endc
.end
