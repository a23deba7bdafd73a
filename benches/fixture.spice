* regulator with its sources and its load
* Every deck adds the code lines, from the trim logic or forced, and sets EN itself.
.include benches/fixture_supply.spice

* regulator; FB and INN meet through Vinj, which the loop bench drives
Xanalog vin 0 vout en ibias vref vtarget fb inn cmp_en cmp_clk cmp_out half
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 ldo_analog
Vinj fb inn dc 0
