* error amplifier on the filtered supply
.subckt ldo_error_amp VFILT VSS INP INN OUT NBIAS NTRACK EN NTEMP

* enable buffer on VFILT
XENI enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP enb EN VFILT VFILT sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEBI en_on enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEBP en_on enb VFILT VFILT sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input pair, wide for gm/Id near 20 at the 10 mA tail and for its 1/f noise
XM1 d1 INP tail VSS sky130_fd_pr__nfet_01v8 W=160 L=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
XM2 d2 INN tail VSS sky130_fd_pr__nfet_01v8 W=160 L=2 ad=46.4 as=46.4 pd=320.58 ps=320.58

* PMOS diodes and their copies, lvt for headroom on VFILT
* L 2 um keeps the copies' gds low where VFILT - EA_OUT is only 0.38 V (ss_cold, 10 mA, 1.71 V). At 120/3 um
* the mirror poles cost 9 degrees of margin at ff_hot, 10 mA, -40 C, 1.98 V.
XM3 d1 d1 VFILT VFILT sky130_fd_pr__pfet_01v8_lvt W=80 L=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM4 d2 d2 VFILT VFILT sky130_fd_pr__pfet_01v8_lvt W=80 L=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM5 n7 d2 VFILT VFILT sky130_fd_pr__pfet_01v8_lvt W=80 L=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM6 OUT d1 VFILT VFILT sky130_fd_pr__pfet_01v8_lvt W=80 L=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* NMOS mirror, each side half the sink over half of its limiter
* Its diode then sits near EA_OUT's level, so the two PMOS copies see equal drains and VFILT cancels at OUT.
* XD7 has two units fewer than XD8, so XM8 copies a few percent more at 10 mA. The load-following tail closes a
* loop from OUT through the sink and the replica back into both sides, and this tilt keeps it negative;
* with equal units it turned positive at 10 mA and the amplifier's output conductance went below zero.
XM7 n7 n7 s7 VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8 OUT n7 s8 VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD7 s7 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=23 m=23
XD8 s8 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=25 m=25

* tail switch, wide so that it drops only millivolts at the 70 uA tail of 10 mA
XSW tail en_on tail_on VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed tail, two and a half bias units (about 5 uA); the half is two units in series
XT1 tail_on NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 tail_on NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 tail_on NBIAS th VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4 th NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* temperature-following tail, two and a half units of the bias cell's NTEMP diode
* They add nothing up to 27 C and 2.9 to 4.1 uA at 125 C, where the 2 mA crossover is lowest. At 5.4 uA
* the 2 mA margin at 125 C and 1.98 V fell 3 degrees under its -40 C value. They copy NTEMP, not NBIAS,
* so the load-following tail is untouched.
XT5 tail_on NTEMP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT6 tail_on NTEMP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT7 tail_on NTEMP tth VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT8 tth NTEMP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load-following tail
* Six bias units take the first 12 uA of the replica current, so the tail only grows above about 2 mA.
XS1 NTRACK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 NTRACK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 NTRACK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4 NTRACK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5 NTRACK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6 NTRACK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTD NTRACK NTRACK VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XTM at twice XTD doubles the 10 mA crossover to about 1.4 MHz, which the diode and sink noise needs; a
* wider XTM leaves under 50 degrees at 10 mA and takes the tail out of saturation at ss_cold.
XTM tail_on NTRACK VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output parked at VSS while disabled, so the sink is off when EN rises
XPK OUT enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* C_EA, dominant pole, 46 stacked MIM pairs (about 163 pF)
* The kit's nfet shows only its overlap capacitance in ngspice AC, so C_EA is MIM. The drawn array adds
* about 8 pF of plate fringe to VSS, so two pairs fewer give the 170 pF that the loop was set for.
* XRZ, about 640 Ohm, puts a zero near 1.5 MHz. It takes the 10 mA output pole's phase, so the cold
* corners keep their margin while the 10 mA crossover spreads over 1 to 5 MHz with temperature.
XRZ OUT cz VSS sky130_fd_pr__res_high_po_5p73 l=10
XC1 cz VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=46 m=46
XC2 VSS cz sky130_fd_pr__cap_mim_m3_2 W=30 L=30 mult=46 m=46
.ends
