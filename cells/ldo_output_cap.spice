* output capacitor
.subckt ldo_output_cap VOUT VSS
* 83 stacked pairs of 30 x 30 um, about 300 pF
* ngspice multiplies by m only; mult is kept equal because the kit scales mismatch with it
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=83 m=83
* upper plate of the stack on VSS, shared metal4 plate on VOUT
XC2 VSS VOUT sky130_fd_pr__cap_mim_m3_2 W=30 L=30 mult=83 m=83
.ends
