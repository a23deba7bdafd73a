supply rejection at 2 and 10 mA
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k

* current into VFILT for the amplifier's own supply path, VIN held
Ifilt 0 xanalog.xcore.vfilt dc 0 ac 0
* current into VOUT for the closed-loop output impedance, VIN held
Iout 0 vout dc 0 ac 0

.control
* 2 mA
alter rload = 700
op
let vout_2ma = v(vout)
let vfilt_2ma = v(xanalog.xcore.vfilt)
print vout_2ma vfilt_2ma
* the rejection stands only for a regulating output, within 50 mV of 1.40 V
if abs(vout_2ma - 1.4) > 0.05
  echo "psrr: VOUT is not regulated at 2ma"
  quit 1
end
alter vsup ac = 1
alter vinj ac = 0
ac dec 20 100 100meg
let rejection = -db(v(vout)/v(vin))
let filter = db(v(xanalog.xcore.vfilt)/v(vin))
meas ac psrr_10k_2ma_db find rejection at=10e3
meas ac vfilt_10k_2ma_db find filter at=10e3
meas ac psrr_100_2ma_db find rejection at=100
meas ac psrr_100k_2ma_db find rejection at=100e3
meas ac psrr_least_2ma_db min rejection from=100 to=10e6
meas ac psrr_least_2ma_hz min_at rejection from=100 to=10e6
alter vsup ac = 0
alter vinj ac = 1
ac dec 20 100 100meg
let loop = mag(v(fb)/v(inn))
let loop_db = db(loop)
meas ac crossover_2ma_hz when loop=1 fall=1
meas ac loop_10k_2ma_db find loop_db at=10e3
alter vinj ac = 0
alter ifilt ac = 1
ac dec 10 100 100k
let own = db(v(vout)/v(xanalog.xcore.vfilt))
meas ac own_10k_2ma_db find own at=10e3
meas ac own_100_2ma_db find own at=100
alter ifilt ac = 0
alter iout ac = 1
ac dec 20 100 100meg
let zout = mag(v(vout))
meas ac zout_peak_2ma_ohm max zout from=100 to=100e6
meas ac zout_peak_2ma_hz max_at zout from=100 to=100e6
alter iout ac = 0

* 10 mA
alter rload = 140
op
let vout_10ma = v(vout)
let vfilt_10ma = v(xanalog.xcore.vfilt)
print vout_10ma vfilt_10ma
* the rejection stands only for a regulating output, within 50 mV of 1.40 V
if abs(vout_10ma - 1.4) > 0.05
  echo "psrr: VOUT is not regulated at 10ma"
  quit 1
end
alter vsup ac = 1
alter vinj ac = 0
ac dec 20 100 100meg
let rejection = -db(v(vout)/v(vin))
let filter = db(v(xanalog.xcore.vfilt)/v(vin))
meas ac psrr_10k_10ma_db find rejection at=10e3
meas ac vfilt_10k_10ma_db find filter at=10e3
meas ac psrr_100_10ma_db find rejection at=100
meas ac psrr_100k_10ma_db find rejection at=100e3
meas ac psrr_least_10ma_db min rejection from=100 to=10e6
meas ac psrr_least_10ma_hz min_at rejection from=100 to=10e6
meas ac psrr_1m_10ma_db find rejection at=1e6
alter vsup ac = 0
alter vinj ac = 1
ac dec 20 100 100meg
let loop = mag(v(fb)/v(inn))
let loop_db = db(loop)
meas ac crossover_10ma_hz when loop=1 fall=1
meas ac loop_10k_10ma_db find loop_db at=10e3
alter vinj ac = 0
alter ifilt ac = 1
ac dec 10 100 100k
let own = db(v(vout)/v(xanalog.xcore.vfilt))
meas ac own_10k_10ma_db find own at=10e3
meas ac own_100_10ma_db find own at=100
alter ifilt ac = 0
alter iout ac = 1
ac dec 20 100 100meg
let zout = mag(v(vout))
meas ac zout_peak_10ma_ohm max zout from=100 to=100e6
meas ac zout_peak_10ma_hz max_at zout from=100 to=100e6
alter iout ac = 0
.endc
.end
