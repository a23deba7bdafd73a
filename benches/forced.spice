* code lines held at {code} with half and the comparator lines low, as the forced logic leaves them
Xcode vin 0 half cmp_en cmp_clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 bench_code code={code}
