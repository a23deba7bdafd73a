Production trim
===============

Each part is trimmed once on the tester at 27 C, 1.8 V and 5 mA. The trim logic searches the 5-bit ladder code
that brings VOUT nearest to a 1.400 V target on VTARGET. The tester then reads the code, stores it in the SoC's
one-time memory, forces it back on the pins, and measures VOUT to accept or reject the part. In use the SoC
applies the stored code on code_in[4:0] with force high from power-up, and the search never runs again.

Conditions
----------

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Quantity
     - Value
     - Note
   * - Temperature
     - 27 C
     - die temperature, soaked
   * - VIN
     - 1.800 V
     - at the macro's pin, sensed
   * - Load
     - 5 mA, resistive (280 Ohm)
     - no capacitive load beyond the 50 pF of the clock tree
   * - VTARGET
     - 1.4000 V within 0.2 mV
     - Kelvin-sensed tester source, output impedance 1 kOhm or lower; its error adds to the trim error
   * - VREF and IBIAS
     - 1.00 V and 2 uA from the SoC's own reference
     - the trim must correct the reference that the part will use
   * - clk
     - 1 MHz, 50% duty, edges under 10 ns
     - the tester's clock; the trim logic needs no other clock

Sequence
--------

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Step
     - Action
     - Timing
   * - 1
     - Apply VIN, then raise EN (EN must follow a valid VIN). Apply the load and VTARGET.
     - EN high at least 300 us before step 3
   * - 2
     - Hold rst_n low, then release it. Keep force low.
     - rst_n low at least 1 us; released at least 2 clock periods before step 3
   * - 3
     - Pulse start high.
     - 1 or 2 clock periods; start is sampled on the rising edge of clk
   * - 4
     - Wait for done.
     - done rises 80 clock periods (80 us) after the edge that samples start
   * - 5
     - Read code[4:0].
     - while done is high
   * - 6
     - Drive the code on code_in[4:0] and raise force. The clock may stop.
     - code and sel follow at once, with no clock
   * - 7
     - Measure VOUT, averaged.
     - start 50 us after force, average over 100 us or more
   * - 8
     - Accept or reject (below). Store the accepted code.
     -

The 300 us after EN cover start-up and the reference's soft start. Start-up took at most 105.8 us over the five
sign-off corners and their temperature and supply sweeps in the CI run of commit d7b60c0 (extracted core). A search
that starts earlier compares a rising output and ends with done high on a wrong code, and the check in step 7 is
what catches it. A start pulse longer than the search (80 clocks) starts a second search when the first one ends,
so keep it short.

During the search half and cmp_en are high. Each of the five bits gets a 16-clock settle window and one
comparator strobe over its last two clocks, so the trial output has settled for 14 us before the decision.
Because every trial tap sits half a step below its code, the search ends on the code nearest the target rather
than the one just below it.

Accept window
-------------

A part is accepted when the measured VOUT at the forced code lies within 4.5 mV of VTARGET. The window is half a
code step (at most 1.36 mV, at the top codes) plus an allowance of 3.1 mV for the comparator's offset. It was set
from the CI run of commit 496d914, where the largest trim error over 36 mismatch samples was 3.2 mV and the worst
trimmed error over line, load and temperature 1.29% against 1.5%, a margin of 0.21% (2.9 mV) on top of that
sample's own 1.8 mV trim error. In the CI run of commit d7b60c0 (36 samples at tt, ss_cold and ff_hot, extracted
core with schematic bias, ladder and comparator) the largest trim error was 2.67 mV and the worst trimmed error
0.36%, in the same sample, so the window keeps more margin than it was set for and stays at 4.5 mV. The measurement itself must be good to 0.2 mV. The code steps and the trim range below are from the
output-against-code curve of ``make plots`` at tt (doc/datasheet.rst).

A code of 0 or 31 is acceptable if VOUT meets the window. It means that the untrimmed output sat near the end of
the trim range (-40 mV to +40 mV around 1.400 V), which suggests a process shift worth logging.

Rejected parts
--------------

A part outside the window is trimmed once more from step 2. If it fails again, it is binned as a trim reject and
its code is not stored. Typical causes are a VTARGET or load fault on the tester, a search started before the
output had settled, and a comparator with an offset far beyond the allowance. Where the tester also measures the
neighbouring codes, a part whose VOUT does not move by about one step (2.4 to 2.7 mV) between them has a broken
ladder or select line, and it is rejected without a second trim.
