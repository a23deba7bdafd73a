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
let vout_v = v(vout)
print vout_v
* a regulator that does not regulate is quiet too, so the figure stands only within 50 mV of 1.40 V
if abs(vout_v - 1.4) < 0.05
  noise v(vout) vsup dec 20 100 1meg 1
  setplot noise2
  let noise_uvrms = onoise_total*1e6
  print noise_uvrms
  print all > noise.txt
else
  echo "noise: VOUT is not regulated"
end
.endc
.end
