model reference: supply rejection of the whole regulator on transistors at code 16
.include design/ldo_analog.spice
.include benches/bench_code.spice
.include benches/fixture.spice
.include benches/forced.spice
Ven en_src 0 dc {vdd}
Ren en_src en 1k

.control
foreach ma 2 10
  let rload = 1.4/($ma*1e-3)
  alter rload = rload
  op
  let vout_op = v(vout)
  echo "transistor_vout_{$ma}ma_v = $&vout_op"
  alter vsup ac = 1
  ac dec 20 100 200meg
  let rejection = -db(v(vout)/v(vin))
  meas ac transistor_psrr_100_{$ma}ma_db find rejection at=100
  meas ac transistor_psrr_1k_{$ma}ma_db find rejection at=1e3
  meas ac transistor_psrr_10k_{$ma}ma_db find rejection at=10e3
  meas ac transistor_psrr_100k_{$ma}ma_db find rejection at=100e3
  meas ac transistor_psrr_1m_{$ma}ma_db find rejection at=1e6
  meas ac transistor_psrr_10m_{$ma}ma_db find rejection at=10e6
  meas ac transistor_psrr_100m_{$ma}ma_db find rejection at=100e6
  meas ac transistor_psrr_125m_{$ma}ma_db find rejection at=125e6
  alter vsup ac = 0
end
.endc
.end
