model extraction: filter, amplifier, drive, pass and output capacitor with the loop opened for AC
* The loop is closed at DC through Lloop, so every block sits at its own operating point with its next stage
* attached. EA_OUT and VOUT are held at AC ground through 1 F and a probe source each; an AC source in one of
* those probes, on INN or on the supply measures one block port at a time.
* The probes reach EA_OUT and VFILT inside ldo_core, so a drawn core is measured with its extracted wiring.
.include benches/bench_code.spice

* supply through the package and grid
Vsup vsup 0 dc {vdd} ac 0
Rsup vsup vin 0.5

* enable, reference and bias current as the fixture gives them
Ven en_src 0 dc {vdd}
Ren en_src en 1k
Vref vref_src 0 dc 1.0
Rref vref_src vref 1k
Ibias vin ibias dc 2u
Rbias vin ibias 20meg

Xbias vin 0 en ibias vref vref_ss nbias 0 nbias_cmp ntemp ldo_bias
Xcore vin 0 vout en nbias vref_ss inn ntemp ldo_core
Xladder vout 0 vin fb half sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 ldo_ladder
Xcode vin 0 half cmp_en cmp_clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 bench_code code=16

* loop closed at DC only
Lloop fb inn 1e6
Cinn inn inn_ac 1
Vinn inn_ac 0 dc 0 ac 0

* port probes
Cea xcore.ea_out ea_ac 1
Vea ea_ac 0 dc 0 ac 0
Cvo vout vo_ac 1
Vvo vo_ac 0 dc 0 ac 0

* clock tree load
Rload vout 0 700
Cload vout 0 50p

.control
foreach ma 2 10
  let rload = 1.4/($ma*1e-3)
  alter rload = rload
  op
  let vout_op = v(vout)
  let ea_out_op = v(xcore.ea_out)
  let offset = 1.0 - v(inn)
  echo "vout_{$ma}ma_v = $&vout_op"
  echo "ea_out_{$ma}ma_v = $&ea_out_op"
  echo "ea_offset_{$ma}ma_v = $&offset"

  * supply: filter, the amplifier's own VFILT path with VREF_SS, and the drive's feed-through
  alter vsup ac = 1
  ac dec 20 100 200meg
  wrdata core_supply_{$ma}ma.dat v(vin) v(xcore.vfilt) v(vref_ss) i(vea) i(vvo)
  alter vsup ac = 0

  * amplifier input
  alter vinn ac = 1
  ac dec 20 100 200meg
  wrdata core_input_{$ma}ma.dat v(inn) i(vea) i(vinn)
  alter vinn ac = 0

  * EA_OUT driven: amplifier output admittance and the drive's transconductance
  alter vea ac = 1
  ac dec 20 100 200meg
  wrdata core_ea_{$ma}ma.dat v(xcore.ea_out) i(vea) i(vvo)
  alter vea ac = 0

  * VOUT driven: output admittance
  alter vvo ac = 1
  ac dec 20 100 200meg
  wrdata core_out_{$ma}ma.dat v(vout) i(vvo)
  alter vvo ac = 0
end
.endc
.end
