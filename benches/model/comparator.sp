model extraction: comparator decision level, INP - INN at the first strobe that sets OUT
* INP (VTARGET) ramps from ramp_start to ramp_stop about INN (VOUT, 1.40 V) in 80 us while CLK strobes at
* 1 MHz. The script sets the ramp: 128 mV wide first, then 4.8 mV about the first run's level, which resolves
* it to 0.06 mV.

Vsup vsup 0 dc {vdd}
Rsup vsup vin 0.5
Ven en_src 0 dc {vdd}
Ren en_src en 1k
Vref vref_src 0 dc 1.0
Rref vref_src vref 1k
Ibias vin ibias dc 2u
Rbias vin ibias 20meg
Xbias vin 0 en ibias vref vref_ss nbias en nbias_cmp ntemp ldo_bias

* VOUT from the regulator's low output impedance, VTARGET through the tester's 1 kOhm
Vinn inn_src 0 dc 1.4
Rinn inn_src inn 1
Vinp inp_src 0 pwl(0 {1.4+ramp_start} 5u {1.4+ramp_start} 85u {1.4+ramp_stop})
Rinp inp_src inp 1k

* strobe as the trim logic drives it, through a logic cell's output
Vclk clk_src 0 pulse(0 {vdd} 5.5u 2n 2n 498n 1u)
Rclk clk_src clk 2k

Xcmp vin 0 inp inn clk en nbias_cmp out ldo_comparator
Cout out 0 5f

.control
* The strobe edges are breakpoints, so a 100 ns step gives the level of a 2 ns one within 3 uV.
tran 100n 86u
wrdata comparator.dat v(inp) v(inn) v(clk) v(out)
.endc
.end
