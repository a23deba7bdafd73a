* amplifier supply filter
.subckt ldo_supply_filter VIN VSS VFILT

* about 0.9 MOhm and 20 pF on the follower gate, pole near 8 kHz
XR1 VIN g1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
XR2 g1 g2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
XR3 g2 g3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
XR4 g3 gate VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
XCG gate VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 mult=4 m=4

* native follower, wide for a small overdrive at the 25 uA amplifier peak
* L stays inside the model's 0.5 to 0.908 um bins.
XF VIN gate VFILT VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8

* local decoupling
XCF VFILT VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1

* bleed keeps the follower conducting while the amplifier is off
XB VFILT VFILT bleed VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2 bleed bleed VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
