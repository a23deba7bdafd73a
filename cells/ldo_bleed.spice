* light-load bleed
.subckt ldo_bleed VIN VSS VOUT PG EN NBIAS

* enable buffer
XIN1 enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 enb EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 en_on enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 en_on enb VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pass replica, a fifth of one pass unit (1/1000 of the pass)
* Its cascode holds its drain near VOUT, so it sees the pass's Vsd. At the control's level its higher Vsd
* raised its current by DIBL, more when cold, and the floor moved from 1.0 to 1.9 mA with temperature.
* Narrower replicas drifted with temperature as well; at W 4.5 um the floor is 1.6 to 1.7 mA everywhere.
XRB rd PG VIN VIN sky130_fd_pr__pfet_01v8 W=4.5 L=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
XK ctrl kb rd VIN sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias, one Vsg under VOUT
XKD kb kb VOUT VIN sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKS kb NBIAS fe VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* floor reference, one bias unit
* Above the floor the replica lifts the control to the top and is starved to this unit's 2 uA.
XF ctrl NBIAS fe VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFE fe en_on VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control held at VIN while disabled, so the bleed is off when EN rises
XPU ctrl en_on VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* control integrator, five stacked MIM pairs (about 18 pF)
* By hand the bleed's own loop crosses near 30 kHz, several times below the main loop's light-load
* crossover, so the main loop sees the bleed's gate as fixed.
XCC1 ctrl VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=5 m=5
XCC2 VSS ctrl sky130_fd_pr__cap_mim_m3_2 W=30 L=30 mult=5 m=5

* bleed leg, a resistor into a PMOS follower
* Looking in from VOUT the leg is about 200 Ohm plus 1/gm, a conductance, while the control sets its
* current through the follower's source. A current sink here would hold the pass current up but leave the
* output node's resistance at the load's, with the output pole under the crossover.
* The two resistors carry at most 1 mA each, 0.17 mA per um of width. lvt leaves the control 0.25 V or more
* above VSS at ss, -40 C; L 0.5 um keeps the leg off at ff, 125 C, where at L 0.35 um it leaked 6 uA at 2 mA
* and its conductance cost 1.4 dB of rejection at 10 kHz.
XRL1 VOUT src VSS sky130_fd_pr__res_high_po_5p73 l=6
XRL2 VOUT src VSS sky130_fd_pr__res_high_po_5p73 l=6
XL VSS ctrl src src sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=24 m=24
.ends
