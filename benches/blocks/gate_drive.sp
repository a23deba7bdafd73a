gate drive, pass device and output capacitor with a resistive load
.include hdr.spice
.include ldo_gate_drive.spice
.include ldo_pass.spice
.include ldo_output_cap.spice

* supply with 125 MHz ripple for the transient, 1 ohm source
Vsup vsup 0 dc {vdd} sin({vdd} 0.05 125e6)
Rsup vsup vin 1

* bias unit and tracking return
Ibias 0 nbias 2u
XNB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtrack ntrack 0 0.65

Ven en 0 {vdd}
Vea ea 0 dc 0.8 ac 1

Xgd vin 0 ea pg en nbias ntrack ldo_gate_drive
Xpass vin pg vout ldo_pass
Xcap vout 0 ldo_output_cap

* load, 1.40 V resistor with 50 pF
Rl vout 0 700
Cl vout 0 50p

.control
set sink = @m.xgd.xs.msky130_fd_pr__nfet_01v8
set pass = @m.xpass.xp.msky130_fd_pr__pfet_01v8

foreach ma 2 5 10
  let rload = 1.4/($ma*1e-3)
  alter rl = rload
  dc vea 0.4 1.4 0.002
  meas dc ea_set when v(vout)=1.4
  alter vea dc = ea_set
  op
  let pg = v(pg)
  let sink_ua = {$sink}[id]*1e6
  let track_ua = i(vtrack)*1e6
  echo "ea_out_${ma}ma = $&ea_set"
  echo "pg_${ma}ma = $&pg"
  echo "sink_ua_${ma}ma = $&sink_ua"
  echo "track_ua_${ma}ma = $&track_ua"
  if $ma = 10
    let pass_id_ma = -{$pass}[id]*1e3
    let pass_gm_ms = {$pass}[gm]*1e3
    let pass_gds_ms = {$pass}[gds]*1e3
    let pass_vov = -{$pass}[vgs] - abs({$pass}[vth])
    echo "pass_id_ma_10ma = $&pass_id_ma"
    echo "pass_gm_ms_10ma = $&pass_gm_ms"
    echo "pass_gds_ms_10ma = $&pass_gds_ms"
    echo "pass_vov_10ma = $&pass_vov"
  end
  ac dec 40 1k 1g
  let gain = mag(v(vout))
  let gpg = mag(v(pg))
  let g0 = gain[0]
  let pg_edge = gpg[0]*0.7071
  meas ac pg_pole when gpg=pg_edge fall=1
  echo "gain_${ma}ma = $&g0"
  echo "pg_pole_mhz_${ma}ma = $&{pg_pole/1e6}"
  destroy all
end

* 125 MHz ripple at 10 mA, EA_OUT held
tran 0.05n 2u 0 0.05n
meas tran vmax max v(vout) from=1u to=2u
meas tran vmin min v(vout) from=1u to=2u
let ripple = (vmax-vmin)*1e3
echo "ripple_mvpp_10ma = $&ripple"
destroy all

* current limit into 50 ohm with EA_OUT high
alter rl = 50
alter vea dc = 1.3
op
let limit_ua = {$sink}[id]*1e6
let limit_ma = v(vout)/50*1e3
echo "limit_sink_ua = $&limit_ua"
echo "limit_out_ma = $&limit_ma"

* disabled
alter vea dc = 0.8
alter ven dc = 0
op
let off_pg = v(vin)-v(pg)
let off_track_na = i(vtrack)*1e9
echo "off_vin_minus_pg = $&off_pg"
echo "off_track_na = $&off_track_na"
.endc
.end
