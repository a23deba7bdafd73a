* error amplifier on the filtered supply
.subckt ldo_error_amp VFILT VSS INP INN OUT NBIAS NTRACK EN

* enable buffer on VFILT
XENI enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP enb EN VFILT VFILT sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEBI en_on enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEBP en_on enb VFILT VFILT sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input pair, wide for gm/Id near 20 at the 10 mA tail and for its 1/f noise
XM1 mir INP tail VSS sky130_fd_pr__nfet_01v8 W=160 L=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
XM2 OUT INN tail VSS sky130_fd_pr__nfet_01v8 W=160 L=2 ad=46.4 as=46.4 pd=320.58 ps=320.58

* mirror load, lvt and wide for headroom on VFILT, long L for gds and VFILT rejection
* At ss_cold and 10 mA VFILT is near 1.39 V, and a narrower mirror leaves the pair's drain within 0.25 V of its
* source, where the pair's gds carries VFILT ripple to the output.
XM3 mir mir VFILT VFILT sky130_fd_pr__pfet_01v8_lvt W=160 L=4 ad=46.4 as=46.4 pd=320.58 ps=320.58
XM4 OUT mir VFILT VFILT sky130_fd_pr__pfet_01v8_lvt W=160 L=4 ad=46.4 as=46.4 pd=320.58 ps=320.58

* tail switch, wide so that it drops only millivolts at the 34 uA tail of 10 mA (tt)
XSW tail en_on tail_on VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed tail, two and a half bias units (about 5 uA)
* The half unit buys 2.5 dB of 10 kHz rejection at 2 mA and 125 C for 2 degrees of margin at -40 C.
XT1 tail_on NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 tail_on NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 tail_on NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* output parked on NBIAS while disabled, near the sink threshold
XPK OUT enb NBIAS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* C_EA, dominant pole, 46 stacked MIM pairs (about 163 pF)
* The kit's nfet shows only its overlap capacitance in ngspice AC, so C_EA is MIM. The drawn array adds
* about 8 pF of plate fringe to VSS, so two pairs fewer give the 170 pF that the loop was set for.
* XRZ, about 640 Ohm, puts a zero near 1.5 MHz. It takes the 10 mA output pole's phase, so the cold
* corners keep their margin while the 10 mA crossover spreads over 1 to 5 MHz with temperature.
XRZ OUT cz VSS sky130_fd_pr__res_high_po_5p73 l=10
XC1 cz VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=46 m=46
XC2 VSS cz sky130_fd_pr__cap_mim_m3_2 W=30 L=30 mult=46 m=46
.ends
