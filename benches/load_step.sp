load steps 2 -> 10 -> 2 mA with 10 us edges, then with 1 us edges, code 16 forced
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k
.param istep=8m

* The extra current is a conductance that ramps over each edge, so the clock-tree load stays resistive.
* Each level is held for 40 us, three times the longest settling seen on the extracted macro, so every
* step starts from a settled output.
Vstep step 0 pwl(0 0 5u 0 15u 1 55u 1 65u 0 105u 0 106u 1 145u 1 146u 0 205u 0)
Bstep vout 0 i = v(vout)*v(step)*{istep/1.4}

.control
alter rload = 700
op
let vout_2ma = v(vout)
print vout_2ma
if abs(vout_2ma - 1.4) > 0.05
  echo "load_step: VOUT is not regulated at 2 mA"
  quit 1
end

* The time step only bounds the largest step; the error control takes finer ones on the edges.
save vout step
tran 0.1u 205u
wrdata load_step.dat v(vout) v(step)
.endc
.end
