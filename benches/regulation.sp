line and load regulation from operating points at the corner's temperature, code 16 forced
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k

.control
* both ends of the supply range, at 2 mA (700 Ohm) and then at 10 mA (140 Ohm)
dc vsup 1.71 1.98 0.27 rload 700 140 -560
let vout = v(vout)
let vout_mv = vout*1e3
print vout_mv

* The load is a resistor, so the load step is the change of VOUT/Rload rather than exactly 8 mA.
let line_2ma_mv_per_v = (vout[1] - vout[0])*1e3/0.27
let line_10ma_mv_per_v = (vout[3] - vout[2])*1e3/0.27
let load_171_mv_per_ma = (vout[2] - vout[0])/(vout[2]/140 - vout[0]/700)
let load_198_mv_per_ma = (vout[3] - vout[1])/(vout[3]/140 - vout[1]/700)
print line_2ma_mv_per_v line_10ma_mv_per_v load_171_mv_per_ma load_198_mv_per_ma
.endc
.end
