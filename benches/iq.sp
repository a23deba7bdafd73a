quiescent current at 2 mA, comparator disabled, code lines static
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k
.param iload=2m

.control
tran 50n 20u
let load = v(vout)/(1.4/2e-3)
let supply = -i(vsup)
meas tran supply_avg avg supply from=10u to=20u
meas tran load_avg avg load from=10u to=20u
let iq_ua = (supply_avg - load_avg)*1e6
print iq_ua
meas tran vout_avg avg v(vout) from=10u to=20u
.endc
.end
