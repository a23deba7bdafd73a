supply rejection of the matched core alone at 10 kHz and 10 mA
* Stands in for the ladder and the bias cell: a kit-resistor divider with the ladder's feed-forward MIM,
* and a 2 uA bias unit. NTEMP is held at VSS, so the temperature-following tail is off as at -40 C.
.param iload=10m

* supply through the package and grid
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vin 0.5

* enable, reference and bias
Ven en_src 0 dc {vdd}
Ren en_src en 1k
Vref vref_src 0 dc 1.0
Rref vref_src vref_ss 1k
Ibias vin nbias dc 2u
Rbias vin nbias 20meg
XNB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xcore vin 0 vout en nbias vref_ss inn 0 ldo_core

* divider, 1.40 V from 1.00 V
XRB1 0 b1 0 sky130_fd_pr__res_high_po_0p35 l=27.6
XRB2 b1 b2 0 sky130_fd_pr__res_high_po_0p35 l=27.6
XRB3 b2 b3 0 sky130_fd_pr__res_high_po_0p35 l=27.6
XRB4 b3 inn 0 sky130_fd_pr__res_high_po_0p35 l=27.6
XRT1 inn u1 0 sky130_fd_pr__res_high_po_0p35 l=14.4
XRT2 u1 u2 0 sky130_fd_pr__res_high_po_0p35 l=14.4
XRT3 u2 vout 0 sky130_fd_pr__res_high_po_0p35 l=14.4
XCFF vout inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=10 m=10

* clock tree load
Rload vout 0 {1.4/iload}
Cload vout 0 50p

.control
op
let vout_v = v(vout)
print vout_v
* a core that does not regulate would reject the supply well, so the figure stands only within 50 mV of 1.40 V
if abs(vout_v - 1.4) < 0.05
  ac dec 20 1k 100k
  let rejection = -db(v(vout)/v(vin))
  meas ac psrr_10k_10ma_db find rejection at=10e3
else
  echo "core_psrr: VOUT is not regulated"
end
.endc
.end
