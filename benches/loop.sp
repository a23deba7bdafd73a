loop gain by double injection between FB and INN
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k

* current injection, 1 A into FB in the second sweep only. Injecting on the ladder side makes
* i(vinj) the amplifier's own current, which stays exact where the ladder takes nearly all of it.
Iinj 0 fb dc 0

.control
op

* voltage injection through Vinj
* 20 points a decade read every margin within 0.05 degrees of 40 points (extracted macro, ff_cold and tt)
alter vinj ac = 1
ac dec 20 100 200meg

* current injection, with Vinj left as the ammeter
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 100 200meg

wrdata loop.dat ac1.v(fb) ac1.v(inn) ac1.v(xanalog.xcore.pg) ac1.v(xanalog.xcore.ea_out) i(vinj)
.endc
.end
