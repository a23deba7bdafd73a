typical curves for the datasheet: rejection, output impedance, noise density, line, load, light load and code
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k

* AC current into the output for its closed-loop impedance
Iz 0 vout dc 0 ac 0

.control
* rejection and noise density
alter vsup ac = 1
foreach load 2 10
  let rl = 1.4/($load*1e-3)
  alter rload = $&rl
  op
  ac dec 20 100 100meg
  let rejection_db = -db(v(vout)/v(vin))
  wrdata rejection_{$load}ma.dat rejection_db
end

* output impedance, supply quiet
alter vsup ac = 0
alter iz ac = 1
foreach load 2 10
  let rl = 1.4/($load*1e-3)
  alter rload = $&rl
  op
  ac dec 20 100 100meg
  let impedance_ohm = mag(v(vout))
  wrdata impedance_{$load}ma.dat impedance_ohm
end
alter iz ac = 0
alter vsup ac = 1
alter rload = 140
alter rref noisy = 0
op
noise v(vout) vsup dec 20 100 10meg 1
* the spectrum is the plot before the integrated one; ngspice numbers noise plots after the ac plots
setplot previous
wrdata noise_10ma.dat onoise_spectrum

* line regulation
foreach load 2 10
  let rl = 1.4/($load*1e-3)
  alter rload = $&rl
  dc vsup 1.6 2.0 0.01
  wrdata line_{$load}ma.dat v(vout)
end

* load regulation
alter vsup dc = 1.8
foreach load 1 2 3 4 5 6 7 8 9 10 11 12
  let rl = 1.4/($load*1e-3)
  alter rload = $&rl
  op
  let vv = v(vout)
  echo "load_point $load $&vv"
end

* light load: supply current less the load, which shows the bleed's floor
foreach load 0.02 0.1 0.25 0.5 0.75 1 1.25 1.5 1.75 2 2.25 2.5 3
  let rl = 1.4/($load*1e-3)
  alter rload = $&rl
  op
  let vv = v(vout)
  let spare = (-i(vsup) - v(vout)/rl)*1e3
  echo "light_point $load $&spare"
end

* current limit, output into 1 Ohm
alter vsup dc = 1.8
alter rload = 1
op
let current_limit_ma = v(vout)*1e3
print current_limit_ma

* output against code at 5 mA
alter rload = 280
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  alter vsup dc = 1.8
  alter rload = 280
  op
  let vv = v(vout)
  echo "code_point $code $&vv"
end
.endc
.end
