* regulator with its sources and its load
* Every deck adds the code lines, from the trim logic or forced, and sets EN itself.
.param iload=10m code=16 ripple_amp=0 vtarget=1.4 vin_dc={vdd}

* 1.8 V supply through the package and grid
Vsup vsup 0 dc {vin_dc} sin({vin_dc} {ripple_amp} 125meg)
Rsup vsup vin 0.5

* bench reference, bias current and trim target
Vref vref_src 0 dc 1.0
Rref vref_src vref 1k
Ibias vin ibias dc 2u
Rbias vin ibias 20meg
Vtarget vtarget_src 0 dc {vtarget}
Rtarget vtarget_src vtarget 1k

* regulator; FB and INN meet through Vinj, which the loop bench drives
Xanalog vin 0 vout en ibias vref vtarget fb inn cmp_en cmp_clk cmp_out half
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 ldo_analog
Vinj fb inn dc 0

* clock tree load: draws iload at 1.40 V, with its decoupling
Rload vout 0 {1.4/iload}
Cload vout 0 50p
