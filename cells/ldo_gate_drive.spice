* gate drive
.subckt ldo_gate_drive VIN VSS EA_OUT PG EN NBIAS NTRACK

* enable buffer
XIN1 enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 enb EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 en_on enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 en_on enb VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* diode, one pass unit
XD PG PG VIN VIN sky130_fd_pr__pfet_01v8 W=22.5 L=0.35 ad=6.525 as=6.525 pd=45.58 ps=45.58

* sink, long L for output resistance, large area for its 1/f noise
XS PG EA_OUT limit VSS sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* current limit, 50 bias units (100 uA, about 15 mA out); in triode below the limit
* The pass runs at a lower Vsd than its diode, so its mirror ratio is nearer 150 than 200 at the limit.
XL limit limit_gate enable VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=50 m=50

* limit bias filter, about 290 kOhm and 10 pF
* The limiter works in triode below the limit, so noise on its gate reaches the sink. The filter keeps
* the bias diode's noise out of the band where the loop has no gain.
XRL1 NBIAS rl1 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL2 rl1 rl2 VSS sky130_fd_pr__res_high_po_0p35 l=100
XRL3 rl2 limit_gate VSS sky130_fd_pr__res_high_po_0p35 l=100
XCL limit_gate VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 mult=2 m=2

* enable switch and PG pull-up
* The switch carries up to the 100 uA limit with millivolts of drop; the pull-up only holds PG at VIN
* against leakage while disabled, so it is small and loads PG little.
XE enable en_on VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU PG en_on VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tracking replica, 1/250 of the pass
XR NTRACK PG VIN VIN sky130_fd_pr__pfet_01v8 W=18 L=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58
.ends
