start-up of the bias cell's temperature-following current
* The amplifier's pair side and fixed tail stand in on VREF_SS and NBIAS, with its two and a half NTEMP
* units on the same tail node, and one comparator tail unit on NBIAS_CMP.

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

* input pair side, its fixed tail and the NTEMP units behind an ammeter
XP vin vref_ss tail 0 sky130_fd_pr__nfet_01v8 W=160 L=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
XT1 tail nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 tail nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtemp tail temp_units dc 0
XT5 temp_units ntemp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT6 temp_units ntemp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT7 temp_units ntemp th 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT8 th ntemp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator tail unit
XC vin nbias_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
tran 0.02u 100u

* PTAT voltage 5 us after EN against its settled value. It is read instead of the output current, which is
* zero by design at -40 C. A core that never started settles near zero too, so a settled value below
* 0.3 V (0.53 V is the least at any corner) counts as no start.
meas tran vptat_settled avg v(xbias.vptat) from=90u to=100u
meas tran vptat_early find v(xbias.vptat) at=10u
let start_fraction = vptat_early / vptat_settled
if vptat_settled < 0.3
  let start_fraction = 0
end
print start_fraction

* added tail current once settled
meas tran itemp avg i(vtemp) from=90u to=100u
let itemp_ua = itemp * 1e6
print itemp_ua
.endc
.end
