output ripple at 10 mA for 100 mV p-p at 125 MHz on the supply
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vin_dc}
Ren en_src en 1k
.param iload=10m ripple_amp=0.05
* the row holds the input at 1.8 V at every corner
.param vin_dc=1.8

.control
* 40 points a period of the sine; a 0.1 ns step read 0.3% more ripple at tt and ff_cold for twice the time.
* A window from 0.4 to 1.2 us read within 0.5% of one from 1 to 2 us at every corner (extracted macro).
tran 0.2n 1.2u 0 0.2n
meas tran ripple_pp pp v(vout) from=0.4u to=1.2u
meas tran vin_avg avg v(vin) from=0.4u to=1.2u
let ripple_mvpp = ripple_pp*1e3
print ripple_mvpp
.endc
.end
