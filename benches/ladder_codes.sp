ladder alone: the output that puts FB at 1.000 V at each code, from FB/VOUT with VOUT held at 1.400 V
* VOUT from a low impedance, as the ladder senses it at the output pin; VIN supplies the select buffers and the
* gates' wells. The code lines reach the ladder through the 2 kOhm drive of a logic cell, half low, as
* benches/bench_code.spice holds them. FB is left open, as at the amplifier's gate.
.include benches/bench_code.spice
.param code=0

* supply through the package and grid
Vsup vsup 0 dc {vdd}
Rsup vsup vin 0.5
Vout vout_src 0 dc 1.4
Rout vout_src vout 1

Xladder vout 0 vin fb half
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 ldo_ladder
Xcode vin 0 half cmp_en cmp_clk
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 bench_code code={code}

.control
* VOUT that would put FB at 1.000 V, code by code, kept in the constants plot across the runs
setplot const
let vout_code = vector(32)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  op
  let const.vout_code[$code] = 1.0/(v(fb)/v(vout))
end
setplot const
let vout_mv = vout_code*1e3
print vout_mv

* steps between adjacent codes, and the range from code 0 to code 31
let steps = (vout_code[1,31] - vout_code[0,30])*1e3
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let range_mv = (vout_code[31] - vout_code[0])*1e3
print step_min_mv step_max_mv range_mv
.endc
.end
