smoke
.include hdr.spice
.include ldo_output_cap.spice
.param dummy=1
Xn d g 0 0 sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5
Vd d 0 1.8
Vg g 0 1.2
Xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=50
Va a 0 1
Xc a 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.control
op
print i(Vd) i(Va)
let idn = -i(Vd)
echo "idn = $&idn"
.endc
.end
