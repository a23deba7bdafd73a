soft-start time constant of the bias cell alone
* The amplifier's pair and tail stand in on VREF_SS and NBIAS, and one comparator tail unit on NBIAS_CMP.

* supply through the package and grid
Vsup vsup 0 dc {vdd}
Rsup vsup vin 0.5

* enable at 5 us with a 10 ns edge, comparator bias off, reference and bias current
Ven en_src 0 pulse(0 {vdd} 5u 10n 10n 1 2)
Ren en_src en 1k
Vcmp cmp_src 0 dc 0
Rcmp cmp_src cmp_en 1k
Vref vref_src 0 dc 1.0
Rref vref_src vref 1k
Ibias vin ibias dc 2u
Rbias vin ibias 20meg

Xbias vin 0 en ibias vref vref_ss nbias cmp_en nbias_cmp ntemp ldo_bias

* input pair side, its two tail units and the two and a half NTEMP units
XP vin vref_ss tail 0 sky130_fd_pr__nfet_01v8 W=160 L=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
XT1 tail nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 tail nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5 tail ntemp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XT6 tail ntemp th 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT7 th ntemp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator tail unit
XC vin nbias_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
tran 0.1u 120u
* From any start below 0.2 V, a first-order rise toward 1.00 V crosses 0.2 and 0.8 V ln(4) time constants
* apart. The fit is therefore independent of how far the discharge switch had pulled VREF_SS down.
meas tran t20 when v(vref_ss)=0.2 rise=1
meas tran t80 when v(vref_ss)=0.8 rise=1
meas tran start_v find v(vref_ss) at=4.9u
let tau_us = (t80 - t20) / ln(4) * 1e6
print tau_us
.endc
.end
