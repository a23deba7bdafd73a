* bias cell with reference soft start
.subckt ldo_bias VIN VSS EN IBIAS VREF VREF_SS NBIAS CMP_EN NBIAS_CMP

* enable buffers
XENI enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP enb EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCEI cmpb CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCEP cmpb CMP_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCBI cmp_on cmpb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBP cmp_on cmpb VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bench current into the unit diode
* NBIAS stays biased while disabled, so the limiter's filtered gate is charged when EN rises.
* XD is the 2 uA unit that every tail and limiter copies; L 2 um for matching and output resistance.
* XRI, about 1.8 kOhm, keeps the pin and NBIAS separate nodes and damps pin-side ringing on the bias line.
XD NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRI IBIAS NBIAS VSS sky130_fd_pr__res_high_po_0p35 l=1

* comparator bias, passed only while CMP_EN is high
XTN NBIAS cmp_on NBIAS_CMP VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTP NBIAS cmpb NBIAS_CMP VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTO NBIAS_CMP cmpb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* soft start, 75 kOhm and 200 pF (15 us); also filters the reference
* The pair's Cgd carries VFILT from its drain onto this node, so it is kept at half the impedance of a
* 150 kOhm, 100 pF filter. Stacked MIM keeps the area of 100 pF.
XRS1 VREF ss1 VSS sky130_fd_pr__res_high_po_0p35 l=26
XRS2 ss1 ss2 VSS sky130_fd_pr__res_high_po_0p35 l=26
XRS3 ss2 VREF_SS VSS sky130_fd_pr__res_high_po_0p35 l=26
XCS1 VREF_SS VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 mult=20 m=20
XCS2 VSS VREF_SS sky130_fd_pr__cap_mim_m3_2 W=50 L=50 mult=20 m=20

* discharge while disabled, about 2 us for the 200 pF; L 0.5 um for little leakage when off
XDIS VREF_SS enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
