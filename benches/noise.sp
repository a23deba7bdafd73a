output noise at 10 mA, 100 Hz to 1 MHz, reference source resistor noiseless
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k

.control
alter rload = 140
alter rref noisy = 0
alter vsup ac = 1
op
noise v(vout) vsup dec 20 100 1meg 1
setplot noise2
let noise_uvrms = onoise_total*1e6
print noise_uvrms
print all > noise.txt
.endc
.end
