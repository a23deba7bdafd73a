output over line, load and temperature at one forced code
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k

* Most operating points here fail Newton from the initial guess and fall back to gmin stepping, so the
* direct attempt, 100 iterations each time it fails, is skipped.
.option noopiter

.control
option temp = 27.0
alter vsup dc = 1.8
alter rload = 280
op
let vout_check = v(vout)
echo "check 27 1.8 5 $&vout_check"
foreach celsius -40.0 27.0 125.0
  option temp = $celsius
  foreach supply 1.71 1.8 1.98
    alter vsup dc = $supply
    foreach load 2 10
      let rl = 1.4/($load*1e-3)
      alter rload = $&rl
      op
      let vv = v(vout)
      echo "point $celsius $supply $load $&vv"
    end
  end
end
.endc
.end
