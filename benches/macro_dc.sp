untrimmed output of the drawn macro at the mid code and 10 mA
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k

.control
op
let untrimmed_error_mv = abs(v(vout) - 1.4) * 1000
print v(vout) untrimmed_error_mv
.endc
.end
