* pass device
.subckt ldo_pass VIN PG VOUT
* 200 units of the gate-drive diode, W 4500 L 0.35
* ngspice multiplies by m only; mult is kept equal because the kit scales mismatch with it
XP VOUT PG VIN VIN sky130_fd_pr__pfet_01v8 W=22.5 L=0.35 ad=6.525 as=6.525 pd=45.58 ps=45.58 mult=200 m=200
.ends
