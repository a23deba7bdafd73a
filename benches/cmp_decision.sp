comparator decisions at +-0.2 mV, comparator alone, six strobes of alternating sign
* INN is VOUT, held at 1.40 V through 1 Ohm; INP is VTARGET from the tester through 1 kOhm (rinp), stepped
* between 1.40 V + dv and 1.40 V - dv half a period before each strobe (+ - + - + -). Every right decision
* flips OUT, so a strobe that does not decide counts as wrong too. EN rises at 0.2 us, which clears the SR
* latch first (OUT low), so the first strobe must set OUT. The bias is a kit nfet unit diode on 2 uA, as the
* bias cell gives it. The decision is read 450 ns into each strobe's high phase (1 pF latch loads decide in
* under 50 ns at 12 uV, design notes "Comparator latch load").
* The strobe's kick reaches INP through the 1 kOhm, which sets the level that decides: at ff_cold it is 0.14
* to 0.16 mV on the schematic, at most 0.04 mV at the other corners. With rinp = 1 Ohm the kick path is gone
* and what remains is the layout's own offset (design notes, "Comparator layout").
.param dv=0.2m rinp=1k

* supply through the package and grid
Vsup vsup 0 dc {vdd}
Rsup vsup vin 0.5

* enable from the trim logic, high from 0.2 us
Ven en_src 0 pulse(0 {vdd} 0.2u 2n 2n 1 2)
Ren en_src en 1k

* bias: 2 uA into a unit diode (W 2, L 2) with the bench source's 20 MOhm
Ibias vin nbias_cmp dc 2u
Rbias vin nbias_cmp 20meg
XNB nbias_cmp nbias_cmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VOUT from the regulator's low output impedance, VTARGET through the tester's 1 kOhm
Vinn inn_src 0 dc 1.4
Rinn inn_src inn 1
Vinp inp_src 0 pwl(0 {1.4+dv} 1.5u {1.4+dv} 1.502u {1.4-dv} 2.5u {1.4-dv} 2.502u {1.4+dv}
+ 3.5u {1.4+dv} 3.502u {1.4-dv} 4.5u {1.4-dv} 4.502u {1.4+dv} 5.5u {1.4+dv} 5.502u {1.4-dv})
Rinp inp_src inp {rinp}

* tester clock, 1 MHz with 2 ns edges through 100 Ohm; strobes rise at 1, 2, ... 6 us
Vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
Rclk clk_src clk 100

Xcmp vin 0 inp inn clk en nbias_cmp out ldo_comparator
Cout out 0 5f

.control
* The strobe edges are breakpoints; a 0.2 ns step bound in place of 2 ns moves no decision at 0.1 to 0.16 mV.
tran 1n 6.6u 0 2n

* A failed meas keeps the value set before it, so a run that did not finish cannot read as right decisions.
let vin_v = 0
meas tran vin_v find v(vin) at=6.5u
if vin_v < 1
  echo "cmp_decision: no supply at the end of the run"
  quit 1
end
let errors = 0
let out_pos_min_v = vin_v
let out_neg_max_v = 0
let k = 0
while k < 6
  let t_read = 1.45e-6 + k * 1e-6
  let out_read = -1
  meas tran out_read find v(out) at=$&t_read
  echo "strobe $&k OUT = $&out_read"
  * strobes 1, 3 and 5 (k even) have INP above INN and must leave OUT high; 2, 4 and 6 low
  if k % 2 = 0
    if out_read < out_pos_min_v
      let out_pos_min_v = out_read
    end
    if out_read < vin_v / 2
      let errors = errors + 1
    end
  else
    if out_read > out_neg_max_v
      let out_neg_max_v = out_read
    end
    if out_read > vin_v / 2 | out_read < -0.5
      let errors = errors + 1
    end
  end
  let k = k + 1
end
let decision_errors = errors
print decision_errors
print out_pos_min_v
print out_neg_max_v
.endc
.end
