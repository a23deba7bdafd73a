* bias cell with reference soft start and a temperature-following tail current
.subckt ldo_bias VIN VSS EN IBIAS VREF VREF_SS NBIAS CMP_EN NBIAS_CMP NTEMP

* enable buffers
XENI enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP enb EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCEI cmpb CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCEP cmpb CMP_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCBI cmp_on cmpb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBP cmp_on cmpb VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEBI en_on enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEBP en_on enb VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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

* temperature-following current on NTEMP
* A PTAT voltage is compared with NBIAS, which falls with temperature, and the pair steers one bench unit
* into the NTEMP diode when it is the higher. Both resistors are res_high_po, so the comparison follows
* their ratio and not the +-17% of the res corners; the current itself is the bench unit's. NTEMP carries
* nothing up to 27 C (under 0.06 uA) and 57 to 83% of the unit at 125 C. The late, steep rise keeps the
* 2 mA margin at 60 and 90 C above its -40 C value.

* PTAT core, delta-Vgs across XRQ1-4 (about 85 kOhm, 0.9 uA at 27 C)
* Eight units against one in weak inversion (W 8 um, L 1 um at 0.9 uA), so the delta-Vgs is n VT ln 8 and
* hardly moves with process.
XQ1 ndia ndia VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ2 pdia ndia qs VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8
XRQ1 qs rq1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRQ2 rq1 rq2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRQ3 rq2 rq3 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRQ4 rq3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
* lvt for headroom at 1.71 V; L 4 um for matching, since the mirror's error adds to ln 8
XP1 ndia pdia VIN VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 pdia pdia VIN VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PTAT voltage, three copies into ten strips like XRQ1-4: 0.45 V at -40 C and 0.72 V at 125 C
* It crosses NBIAS near 90 C. At -40 C it lies 0.23 V or more under NBIAS, and at 125 C 0.05 to 0.12 V above.
XP3 vptat pdia VIN VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3
XRP1 vptat rp1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRP2 rp1 rp2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRP3 rp2 rp3 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRP4 rp3 rp4 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRP5 rp4 rp5 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRP6 rp5 rp6 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRP7 rp6 rp7 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRP8 rp7 rp8 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRP9 rp8 rp9 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRP10 rp9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=20

* pair tail, one bench unit through a PMOS mirror; lvt and W 8 um keep the tail saturated at 1.71 V
XU pu NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUE pbias en_on pu VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB pbias pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT stail pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering pair, W 32 um a side at L 0.5 um, near weak inversion so that it switches within about 0.15 V
* XSB takes the first 0.13 uA off NTEMP, so what the pair still passes at -40 C leaves NTEMP off.
XPA VSS vptat stail VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
XPN NTEMP NBIAS stail VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
XDT NTEMP NTEMP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB NTEMP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up from a bench unit
* While XQ3 sees no core current, XPS (0.13 uA) holds start high and XKS pulls a bench unit out of pdia.
* The core's zero state is stable without it at -40 C.
XQ3 start ndia VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPS start pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKS pdia start ks VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKU ks NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* every branch off while disabled
XOP pdia en_on VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XON ndia enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOB pbias en_on VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOS start enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
