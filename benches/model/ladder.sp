model extraction: ladder ratio FB/VOUT of every code with half low and high, and VIN's coupling into FB
* The coupling copy sits at code 16 with its select lines pulled to VIN as the logic drives them, and FB loaded
* by the amplifier's input capacitance (fb_load, from the core deck).
.param vhigh={vdd}

* VOUT from the pass device's low output impedance, FB into the amplifier's gate
Vsup vin 0 dc {vdd}
Vout vout_src 0 dc 1.4
Rout vout_src vout 1
Cfb fb 0 1p

* code lines through the 2 kOhm drive of a logic cell
Vhalf half_src 0 dc 0
Rhalf half_src half 2k
Vsel0 sel0_src 0 dc 0
Rsel0 sel0_src sel0 2k
Vsel1 sel1_src 0 dc 0
Rsel1 sel1_src sel1 2k
Vsel2 sel2_src 0 dc 0
Rsel2 sel2_src sel2 2k
Vsel3 sel3_src 0 dc 0
Rsel3 sel3_src sel3 2k
Vsel4 sel4_src 0 dc 0
Rsel4 sel4_src sel4 2k
Vsel5 sel5_src 0 dc 0
Rsel5 sel5_src sel5 2k
Vsel6 sel6_src 0 dc 0
Rsel6 sel6_src sel6 2k
Vsel7 sel7_src 0 dc 0
Rsel7 sel7_src sel7 2k
Vsel8 sel8_src 0 dc 0
Rsel8 sel8_src sel8 2k
Vsel9 sel9_src 0 dc 0
Rsel9 sel9_src sel9 2k
Vsel10 sel10_src 0 dc 0
Rsel10 sel10_src sel10 2k
Vsel11 sel11_src 0 dc 0
Rsel11 sel11_src sel11 2k
Vsel12 sel12_src 0 dc 0
Rsel12 sel12_src sel12 2k
Vsel13 sel13_src 0 dc 0
Rsel13 sel13_src sel13 2k
Vsel14 sel14_src 0 dc 0
Rsel14 sel14_src sel14 2k
Vsel15 sel15_src 0 dc 0
Rsel15 sel15_src sel15 2k
Vsel16 sel16_src 0 dc 0
Rsel16 sel16_src sel16 2k
Vsel17 sel17_src 0 dc 0
Rsel17 sel17_src sel17 2k
Vsel18 sel18_src 0 dc 0
Rsel18 sel18_src sel18 2k
Vsel19 sel19_src 0 dc 0
Rsel19 sel19_src sel19 2k
Vsel20 sel20_src 0 dc 0
Rsel20 sel20_src sel20 2k
Vsel21 sel21_src 0 dc 0
Rsel21 sel21_src sel21 2k
Vsel22 sel22_src 0 dc 0
Rsel22 sel22_src sel22 2k
Vsel23 sel23_src 0 dc 0
Rsel23 sel23_src sel23 2k
Vsel24 sel24_src 0 dc 0
Rsel24 sel24_src sel24 2k
Vsel25 sel25_src 0 dc 0
Rsel25 sel25_src sel25 2k
Vsel26 sel26_src 0 dc 0
Rsel26 sel26_src sel26 2k
Vsel27 sel27_src 0 dc 0
Rsel27 sel27_src sel27 2k
Vsel28 sel28_src 0 dc 0
Rsel28 sel28_src sel28 2k
Vsel29 sel29_src 0 dc 0
Rsel29 sel29_src sel29 2k
Vsel30 sel30_src 0 dc 0
Rsel30 sel30_src sel30 2k
Vsel31 sel31_src 0 dc 0
Rsel31 sel31_src sel31 2k

Xladder vout 0 vin fb half
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 ldo_ladder

.include benches/bench_code.spice
Vsupply vin_ac 0 dc {vdd} ac 1
Xcode vin_ac 0 half_ac cmp_en_ac cmp_clk_ac sel_ac0 sel_ac1 sel_ac2 sel_ac3 sel_ac4 sel_ac5 sel_ac6 sel_ac7 sel_ac8 sel_ac9 sel_ac10 sel_ac11 sel_ac12 sel_ac13 sel_ac14 sel_ac15
+ sel_ac16 sel_ac17 sel_ac18 sel_ac19 sel_ac20 sel_ac21 sel_ac22 sel_ac23 sel_ac24 sel_ac25 sel_ac26 sel_ac27 sel_ac28 sel_ac29 sel_ac30 sel_ac31 bench_code code=16
Xcoupled vout 0 vin_ac fb_ac half_ac sel_ac0 sel_ac1 sel_ac2 sel_ac3 sel_ac4 sel_ac5 sel_ac6 sel_ac7 sel_ac8 sel_ac9 sel_ac10 sel_ac11 sel_ac12 sel_ac13 sel_ac14 sel_ac15
+ sel_ac16 sel_ac17 sel_ac18 sel_ac19 sel_ac20 sel_ac21 sel_ac22 sel_ac23 sel_ac24 sel_ac25 sel_ac26 sel_ac27 sel_ac28 sel_ac29 sel_ac30 sel_ac31 ldo_ladder
Cfb_ac fb_ac 0 {fb_load}

.control
op
let vhigh = v(vin)
set high = "$&vhigh"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vsel$code dc = $high
  alter vhalf dc = 0
  op
  let ratio = v(fb)/v(vout)
  echo "ladder_half0_code$code = $&ratio"
  alter vhalf dc = $high
  op
  let ratio = v(fb)/v(vout)
  echo "ladder_half1_code$code = $&ratio"
  alter vsel$code dc = 0
end

ac dec 20 100 100meg
wrdata ladder_supply.dat v(vin_ac) v(fb_ac)
.endc
.end
