scratch
.include hdr.spice
Vd d 0 {vdd}
Vg g 0 {vdd}
Xn1 d g s1 0 sky130_fd_pr__nfet_03v3_nvt W=100 L=0.5
I1 s1 0 24u
Xn2 d g s2 0 sky130_fd_pr__nfet_03v3_nvt W=100 L=0.9
I2 s2 0 24u
.control
op
let vth1 = @m.xn1.msky130_fd_pr__nfet_03v3_nvt[vth]
let vth2 = @m.xn2.msky130_fd_pr__nfet_03v3_nvt[vth]
let vgs1 = v(g)-v(s1)
let vgs2 = v(g)-v(s2)
let gm1 = @m.xn1.msky130_fd_pr__nfet_03v3_nvt[gm]
let gds1 = @m.xn1.msky130_fd_pr__nfet_03v3_nvt[gds]
let gds2 = @m.xn2.msky130_fd_pr__nfet_03v3_nvt[gds]
let gm2 = @m.xn2.msky130_fd_pr__nfet_03v3_nvt[gm]
echo "vth05 = $&vth1 vgs05 = $&vgs1 gm05 = $&gm1 gds05 = $&gds1 vth09 = $&vth2 vgs09 = $&vgs2 gm09 = $&gm2 gds09 = $&gds2"
.endc
.end
