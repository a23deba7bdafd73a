loop gain by voltage injection between FB and INN
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k

.control
op
alter vinj ac = 1
ac dec 40 100 200meg
wrdata loop.dat v(fb) v(inn) v(xanalog.xcore.pg) v(xanalog.xcore.ea_out)
.endc
.end
