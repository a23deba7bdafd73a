PLL supply regulator, SKY130
============================

The macro is a trimmed linear regulator that gives a PLL and its clock tree a quiet 1.40 V rail from the 1.8 V
core supply. It takes 1.71 to 1.98 V at -40 to 125 C and delivers 2 to 10 mA. After a one-time trim at 27 C the
output stays within 1.5% of 1.400 V over that whole range.

The error amplifier runs from its own filtered supply (VFILT), the source of a native follower whose gate sits on a
0.9 MOhm, 20 pF RC from VIN (pole 8.55 kHz at tt, 6.67 to 11.28 kHz over the passives, from the model bench on the
extracted blocks in the CI run of commit 9c16f66). The amplifier is a current-mirror OTA whose output does not follow
its own supply, so VFILT reaches the output at -62 dB or less at 10 kHz. The pass device is a 200:1
mirror of a diode-connected PMOS on VIN, so supply ripple moves the pass gate together with its source. A 5-bit
resistor ladder with half-step taps sets the output in steps of about 2.6 mV, and a successive-approximation search
with a preamplified StrongARM comparator finds the code on the tester. The macro contains no fuses. The SoC stores
the code and applies it on the code pins.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Type
     - Function and level
   * - VIN
     - supply
     - 1.71 to 1.98 V input, also the supply of the comparator and the enable buffers
   * - VSS
     - ground
     -
   * - VOUT
     - output
     - 1.40 V, 2 to 10 mA
   * - EN
     - input
     - high (above 0.65 VIN) enables the regulator; low pulls the pass gate to VIN and discharges the soft start
   * - IBIAS
     - input
     - 2 uA bias current into the macro, from the SoC's reference. Noise on this current reaches VOUT, so it
       must come from a source as quiet as the reference; the noise rows take it noiseless
   * - VREF
     - input
     - 1.00 V reference, high impedance (gate of the amplifier behind a 75 kOhm soft-start filter)
   * - VTARGET
     - input
     - 1.400 V trim target during the trim, high impedance; may be left at any level in use
   * - clk
     - input
     - 1 MHz trim clock; may stop in use
   * - rst_n
     - input
     - asynchronous reset of the trim logic, active low; leaves code 16
   * - start
     - input
     - starts a trim search, sampled on the rising edge of clk
   * - force
     - input
     - high applies code_in[4:0] at once, with no clock; holds the comparator off
   * - code_in[4:0]
     - input
     - stored trim code, applied while force is high
   * - code[4:0]
     - output
     - code in use: the search result, or code_in while force is high
   * - done
     - output
     - high once a search has ended, until the next start or reset

Logic inputs switch at 0.35 and 0.65 of VIN. The trim logic is a small block of sky130_fd_sc_hd cells placed
beside the analog macro, and its outputs (one-hot select lines, half and the comparator strobe) stay inside the
IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - VIN
     - 1.71
     - 1.80
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Load current, resistive
     - 2
     -
     - 10
     - mA
   * - Load current with the bleed acting (stable, not trimmed to the table's accuracy)
     - 0
     -
     - 2
     - mA
   * - Load capacitance besides the on-chip 300 pF
     -
     - 50
     - 50
     - pF
   * - VREF
     -
     - 1.00
     -
     - V
   * - IBIAS
     -
     - 2.0
     -
     - uA
   * - Trim clock
     -
     - 1.0
     -
     - MHz

Electrical characteristics
--------------------------

The table holds the figures that ``signoff run signoff/ldo.toml`` printed in ``make test`` on commit e7e16b9
(2026-12-26, in the working folder), regrouped by ``make datasheet-table`` (tools/datasheet_table.py). Its verdict
was SIGNOFF OPEN: every limit of this table was met except the two stretch rows, and the project's own step, line
and rejection rows listed in signoff/pending missed. Min and max are taken over the five sign-off corners: tt
(1.80 V, 27 C, typical passives), ss_cold and ss_hot (ss, 1.71 V, -40 C with low resistor and capacitor values and
125 C with high ones), and ff_cold and ff_hot (ff, 1.98 V, the same pairing of temperature and passives); the
accuracy rows take 12 mismatch samples at tt, ss_cold and ff_hot. The rejection, phase margin, noise and start-up
rows also sweep -40 and 125 C and 1.71 and 1.98 V at every corner, and their Typ is the mean of the tt figures
over that sweep, not a figure at 27 C. For the other rows Typ is the tt figure (the mean of its samples for the
mismatch rows). Every transistor figure simulates the whole macro extracted from its layout (capacitance only);
the source column is read from the netlist of each row's runs. The trim rows run the trim logic in Icarus inside
ngspice.

.. include:: datasheet_table.rst

Line and load regulation
------------------------

Line and load regulation are taken from DC operating points of the whole regulator on transistors with code 16
forced (benches/regulation.sp), at each of the five sign-off corners and its own temperature. The supply source is
set to 1.71 and 1.98 V behind the fixture's 0.5 Ohm, and the load is the 2 mA or the 10 mA resistor. The fixture's
2 uA into IBIAS has 20 MOhm from VIN beside it, which adds about 13.5 nA (0.27 V over 20 MOhm, not simulated) to
the bias current over the step; that change is part of the line figures. Line regulation is the change of VOUT
from 1.71 to 1.98 V divided by 0.27 V. Load regulation is the change of VOUT from the 2 mA to the 10 mA resistor
divided by the change of load current, which is VOUT over the resistor and within 1% of 8 mA. A negative load
regulation means that VOUT falls as the load rises. Largest is the figure of greatest magnitude over the corners.

The table below is written by ``make regulation`` (records/records.toml) and names the commit of its run. That
run simulated the whole macro extracted from its layout.

.. include:: datasheet_regulation.rst

Light load
----------

Below about 1.7 mA of load a bleed in the core draws the difference from VOUT, so the pass device never runs
below that and the loop keeps its poles where the 2 mA design put them. The bleed is a resistor of about 200 Ohm
into a PMOS follower. To the loop it looks like a conductance of about 200 Ohm plus 1/gm, while its current is set
by a slow control loop from a cascoded replica of the pass device, compared with one bias unit. The bleed is off
from 2 mA up (the supply current less the load is 56.5 uA at 2 mA and tt, the same row as without a bleed), and
it is off while EN is low.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
   * - Main loop's phase margin at 0, 100 uA and 1 mA of load, 20 combinations each
     - 71.66 deg
     - ff_cold, no load, 125 C, 1.98 V
   * - Crossover at no load
     - 232 to 318 kHz
     - ss_hot, 125 C, 1.71 V to ff_cold, 125 C, 1.98 V
   * - Bleed control's peak over its final move, 0.2 to 1 mA step and back with 2 us edges
     - 1.003
     - ff_hot
   * - Pass current held at no load (schematic operating points at 1.71 V)
     - 1.59 to 1.72 mA
     - five corners at -40 and 125 C

The figures are from ``make test`` on commit e7e16b9 (extracted macro) unless noted. With no load the macro
therefore draws about 1.7 mA from VIN. The control is an integrator on 18 pF fed by one 2 uA unit, and above
2 mA it rests near VIN, so when a load falls from above 2 mA to nearly nothing it takes 10 to 20 us to bring the
bleed in. Until then the pass is nearly off. On the schematic, a fall from 10 mA to 0.1 mA with a 1 us edge
takes VOUT up to 1.71 to 1.98 V (near VIN) for about 8 us and then down to 1.08 to 1.28 V before it settles,
without ringing, about 25 us after the edge (tt, ss_hot and ff_cold). Over a 50 us ramp the same fall gives
1.57 to 1.63 V and 1.21 to 1.30 V. Such a fall is outside the 2 to 10 mA of the specification and has no
limit; a load that leaves the range should do it slowly. The light-load curve below shows the supply current
less the load against the load.

Load and line steps
-------------------

The load_step bench steps a 2 mA load to 10 mA and back, first with 10 us edges, then with 1 us edges, and the
line_step bench steps VIN from 1.71 to 1.98 V and back with 1 us edges at 2 mA (see the README's Benches). The
table gives the figures of ``make test`` on commit e7e16b9 (extracted macro, each corner at its own supply and
temperature). The targets of 100 mV for 10 us edges and 14 mV for the line step are not met yet and stand in
signoff/pending; the 1 us edges are printed for the fast-edge path that is to come.

.. list-table::
   :header-rows: 1

   * - Corner
     - Dip, 10 us (mV)
     - Rise, 10 us (mV)
     - Dip, 1 us (mV)
     - Rise, 1 us (mV)
     - Line step (mV)
   * - tt
     - 154.3
     - 136.6
     - 925.2
     - 352.5
     - 27.7
   * - ss_cold
     - 112.6
     - 98.4
     - 876.1
     - 264.7
     - 22.6
   * - ss_hot
     - 153.6
     - 150.7
     - 914.5
     - 270.9
     - 24.6
   * - ff_cold
     - 97.9
     - 87.5
     - 823.8
     - 480.0
     - 22.3
   * - ff_hot
     - 121.9
     - 130.0
     - 862.1
     - 518.7
     - 22.8

Below its crossover the loop's output impedance rises with frequency like an inductor, and it peaks near the
crossover. At 2 mA the closed-loop output impedance peaks at 378 to 519 Ohm between 0.56 and 0.79 MHz, and at
10 mA at 68 to 84 Ohm between 2.5 and 7.1 MHz (psrr bench, 20 combinations, same run). The same peak sets the
least supply rejection, 6.62 dB at 2 mA and 7.79 dB at 10 mA (ff_cold, -40 C, 1.71 V), and the rejection at
100 kHz, at least 24.97 dB at 2 mA (ss_hot, 125 C, 1.71 V) and 32.22 dB at 10 mA. The output impedance curve
is among the typical curves below.

Rules for use
-------------

- EN must rise only after VIN is valid (1.71 V or more), for example from the SoC's power-on reset. With EN held
  high while VIN ramps, the output follows the ramp (see the ramp table below) and is not specified until VIN is
  in range.
- EN must be high for at least 300 us before a trim is started, so that the output and the soft start have
  settled. The tester's sequence is in the production trim procedure (doc/trim_procedure.rst).
- The loop is designed for the load it feeds: a clock tree that draws its current as a resistor at 1.40 V, with
  up to 50 pF of decoupling. A constant-current load has a far higher output resistance, moves the output pole
  down, and is not supported.
- The load must change slowly. Between 2 and 10 mA, a ramp over 300 us (0.027 mA/us) keeps VOUT within 0.4% at
  every corner (dip at most 3.9 mV, rise at most 5.5 mV), a ramp over 100 us within 1.2% (dip at most 14.0 mV,
  rise at most 16.7 mV) and a ramp over 30 us within 4% (dip at most 48.7 mV, rise at most 55.8 mV), the worst
  each time at ss_hot. Over 10 us the dip reaches 96 to 153 mV and the rise 87 to 149 mV, and with a 3 us edge the
  output dips by 382 to 533 mV (the load-step curve shows 1 us edges). The dip is set by the loop's bandwidth at 2
  mA and not by slewing, so the corners with the least bandwidth there (tt and ss_hot) are the worst; the
  temperature-following tail took the hot corners' 10 us dips from 215 to 239 mV down to 120 to 153 mV. A 0.5 mA
  step at tt dips 8.8 mV with 10 us edges and 87.6 mV with 1 us edges. These figures come from ``make load-slew``
  (benches/load_slew.sp in records/records.toml, edges of 3 to 300 us at the five corners) run on 2026-12-26 with
  the circuit and layout of commit e7e16b9, the whole macro extracted. Loads below 2 mA are covered under Light
  load above.
- The gate drive limits the sink current, which limits the output into a 1 Ohm short to 16.2 to 17.3 mA at
  tt, ss_cold and ff_hot (16.7 mA at tt, from the curves run below). The limit protects the pass device against a
  fault and is not a second operating point.
- Keep code_in at the stored code and force high from power-up. Without force the reset code (16) applies, which
  leaves the untrimmed error (up to 0.97% in the CI run of commit 9c16f66, extracted macro).

Power-up with EN high
---------------------

``make vin-ramp`` ramps VIN from 0 V to the corner's supply in 30 us, 300 us and 1 ms with EN held high through
1 kOhm to VIN and code 16 forced (benches/vin_ramp.sp, records/records.toml). The table is from its run on
2026-12-26 with the circuit and layout of commit e7e16b9 (the whole macro extracted, with the bleed and the
temperature-following tail), at tt, ss_cold and ff_hot. Settled is the last time VOUT leaves a 1% band about its
final value, counted from the end of the ramp, so a negative time means that the output had settled while VIN
was still rising. VIN at settling is the input at that moment. With slow ramps the output regulates once VIN
passes about 1.41 to 1.55 V, and the largest overshoot is 25.5 mV (1.8%), at ff_hot and 2 mA with the 300 us
ramp (35.0 mV before the bleed and the temperature-following tail). The wind-up of 160 to 280 mV that the design
review feared for this case did not appear. The rule that EN follows a valid VIN still stands, because these
runs cover three ramps and not every supply sequence.

.. list-table::
   :header-rows: 1

   * - Ramp
     - Load
     - Corner
     - Final VOUT (V)
     - Overshoot (mV)
     - Settled (us)
     - VIN at settling (V)
   * - 30 us
     - 2 mA
     - tt
     - 1.3964
     - 18.1
     - 28
     - 1.799
   * - 30 us
     - 2 mA
     - ss_cold
     - 1.3983
     - 16.7
     - 28
     - 1.709
   * - 30 us
     - 2 mA
     - ff_hot
     - 1.3950
     - 16.8
     - 14
     - 1.979
   * - 30 us
     - 10 mA
     - tt
     - 1.3953
     - 0.6
     - 21
     - 1.795
   * - 30 us
     - 10 mA
     - ss_cold
     - 1.3973
     - 0.1
     - 23
     - 1.705
   * - 30 us
     - 10 mA
     - ff_hot
     - 1.3933
     - 5.3
     - 7
     - 1.975
   * - 300 us
     - 2 mA
     - tt
     - 1.3964
     - 19.0
     - -47
     - 1.515
   * - 300 us
     - 2 mA
     - ss_cold
     - 1.3983
     - 19.5
     - -39
     - 1.486
   * - 300 us
     - 2 mA
     - ff_hot
     - 1.3950
     - 25.5
     - -68
     - 1.529
   * - 300 us
     - 10 mA
     - tt
     - 1.3953
     - 0.1
     - -45
     - 1.524
   * - 300 us
     - 10 mA
     - ss_cold
     - 1.3973
     - 0.1
     - -28
     - 1.546
   * - 300 us
     - 10 mA
     - ff_hot
     - 1.3933
     - 2.5
     - -68
     - 1.525
   * - 1 ms
     - 2 mA
     - tt
     - 1.3964
     - 8.3
     - -218
     - 1.407
   * - 1 ms
     - 2 mA
     - ss_cold
     - 1.3983
     - 7.1
     - -174
     - 1.411
   * - 1 ms
     - 2 mA
     - ff_hot
     - 1.3950
     - 11.5
     - -289
     - 1.407
   * - 1 ms
     - 10 mA
     - tt
     - 1.3953
     - 0.0
     - -157
     - 1.512
   * - 1 ms
     - 10 mA
     - ss_cold
     - 1.3973
     - 0.0
     - -104
     - 1.527
   * - 1 ms
     - 10 mA
     - ff_hot
     - 1.3933
     - 1.1
     - -234
     - 1.511

Layout
------

The analog part of the IP is one hard macro, ldo_analog, 832.0 by 581.0 um (0.483 mm\ :sup:`2`), as the LEF
written by Magic with the macro (build/layout/ldo_analog.lef, from ``make layout`` in the CI run of commit
b612095) gives it; the pin places below are that LEF's and the picture is the same layout. The trim logic is a
separate block of standard cells placed against the south edge, where the select lines, HALF and the comparator's
lines end. FB and INN are separate pins so that the loop can be opened on a bench; the SoC joins them with a short
stub between the two adjacent pins. Every pin is at the boundary, on the metal given below, with positions in um
from the macro's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Pin
     - Edge
     - Metal
     - Place
   * - VSS
     - west
     - met3
     - y 92.0 to 98.0
   * - VIN
     - west
     - met4
     - y 107.0 to 115.0, into the pass array's input bar
   * - VOUT
     - west
     - met4
     - y 176.0 to 187.5, where the ladder and the comparator sense the output
   * - HALF
     - south
     - met2
     - x 19.2 to 19.8
   * - SEL31 to SEL0
     - south
     - met2
     - 0.6 um wide at a pitch of 12.42 um, SEL31 at x 34.26 and SEL0 at x 419.28
   * - CMP_OUT, CMP_EN, CMP_CLK
     - south
     - met3
     - 0.4 um wide at x 646.86, 648.36 and 649.86
   * - VTARGET, IBIAS, VREF, EN, FB, INN
     - east
     - met2
     - 0.5 um wide, centred at y 175.5, 177.0, 178.5, 180.0, 181.5 and 183.0

The VIN and VOUT straps from the pins to the pass array are below 0.2 Ohm each (by hand, doc/design_notes.rst,
"Macro floorplan and straps"), and the ladder's top and bottom return to the VOUT and VSS pins on lines of their
own. Every transistor row of the electrical table is simulated on the macro extracted from this layout
(capacitance only).

.. image:: ldo_analog_layout.png

Typical curves
--------------

The curves come from ``make plots``, which runs the record benches of records/records.toml at tt, ss_cold and
ff_hot (code 16 forced unless noted) and draws them with tools/plot_curves.py. Solid lines are tt, dashed ss_cold,
dotted ff_hot. The plots are from one run of ``make plots`` on 2026-12-26 with the circuit and layout of commit
e7e16b9, the whole macro extracted, which are unchanged since. The start-up curves come from the sign-off
start-up bench at each corner's own temperature and supply, with the trim logic forcing code 22 and the clock
stopped. EA_OUT is parked at VSS while disabled, so the output stays near zero for the first 24 to 33 us after
EN (to 10% of its final value), while VREF_SS rises past the input pair's threshold and the tail charges C_EA up
to the sink's threshold. It then rises within a few microseconds to the soft start's level and follows it, and
is within 1% after 56.6 us (ss_cold) to 108.6 us (ff_hot). Its largest fall below its own running maximum is
0.18 mV (ss_cold, 2 mA). The load step shows the 10 us edges and then the 1 us edges of the load_step bench,
and the light-load curve the bleed taking the pass current up to about 1.6 mA below that load.

.. image:: datasheet/rejection.png

.. image:: datasheet/impedance.png

.. image:: datasheet/noise.png

.. image:: datasheet/startup.png

.. image:: datasheet/code.png

.. image:: datasheet/line.png

.. image:: datasheet/load.png

.. image:: datasheet/light_load.png

.. image:: datasheet/load_step.png

The line step drives the supply source from 1.71 to 1.98 V and back with 1 us edges, through the fixture's
0.5 Ohm, at 2 and 10 mA with code 16 forced (benches/line_curves.sp, part of ``make plots``). Each level is held
for 100 us. The table gives the peak departure of VOUT from its level before each edge, with its sign, as the
bench prints it, from the same run of ``make plots`` (extracted macro).

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - VIN rising (mV)
     - VIN falling (mV)
   * - tt
     - 2 mA
     - 27.6
     - -24.9
   * - tt
     - 10 mA
     - -7.1
     - 6.3
   * - ss_cold
     - 2 mA
     - 22.4
     - -19.5
   * - ss_cold
     - 10 mA
     - -7.8
     - 6.4
   * - ff_hot
     - 2 mA
     - 22.8
     - -22.0
   * - ff_hot
     - 10 mA
     - 7.1
     - 5.6

.. image:: datasheet/line_step.png

Model
-----

A real-number SystemVerilog model (model/ldo_model.sv) covers the output level, the trim and the supply rejection
against frequency. Its parameters are extracted from block simulations at each corner, and it is held to the
transistors on rejection at 10 kHz by the model row above. doc/model.rst describes it and records its comparison
with the transistors from 100 Hz to 125 MHz.
