Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst corner
(headroom, stability, supply rejection, noise, trim sequence and CPU time). A second reading of the plan and the
specification followed, with three more cases (T1 to T3). A review of the first complete circuit added R1 to R4,
a review of the landed work with the model, the trim logic and the drawn core added R5 to R13, a review of
the five-corner sign-off added R14 to R18, the plan review of the drawn macro added DR13 and DR14, and the
review of the plan for load and line transients added DR15 to DR27, of which DR15, DR18, DR21, DR23 and DR25
are covered here (the others belong to the fast-edge path and the retention mode, which are not built yet).
Each finding below was checked against the plan's own numbers, and no limit was eased. The "Covered by" column
names the bench, make target or run that shows the case; the figures are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - At tt and 2 mA a C_EA of tens of pF against a 4 uA tail puts the crossover near 1 MHz, above the output
       pole, and leaves almost no phase margin.
     - serious
     - C_EA is sized from the real forward gain, tau = beta A / (2 pi f_u). It is 170 pF of stacked MIM, because
       the kit's nfet shows only overlap capacitance in ngspice AC (see design_notes.rst). On the extracted core
       the 2 mA crossover is 333 kHz at tt, 266 kHz at ff_hot and 384 kHz at ss_cold, with at least 53.4 degrees
       of phase margin.
     - ``loop`` bench at 2 and 10 mA at every corner, printing crossover, phase margin and PG pole.
   * - DR2
     - At 10 mA and 10 kHz a fixed tail lets the loop gain fall with load, and with the pfet's real gds the
       rejection ends near 29 to 38 dB against 40.
     - serious
     - Load-following tail from a PMOS replica on PG. The amplifier's own VFILT rejection comes from the
       current-mirror OTA of R14.
     - ``psrr`` bench at 2 and 10 mA at every corner, printing crossover, loop gain at 10 kHz, VFILT/VIN and the
       pass gds.
   * - DR3
     - At 10 mA the diode and sink noise mirrored 200 times gives 63 to 82 uV with a fixed tail.
     - serious
     - Load-following tail, large-area sink, filtered limiter bias, wide tap gates. The 200:1 ratio stays. With
       R1 and R2 the row was met at the three first sign-off corners but not at 125 C with other passives. The
       zero resistor of R6 meets it at the five corners with their sweeps.
     - ``noise`` bench at every corner, printing the diode, sink, pass, amplifier, ladder and bias groups.
   * - DR4
     - At ss_cold and 2 mA gm rises as 1/T, the crossover grows 1.3 to 1.5 times and a pass device at L 0.5 um
       puts the PG pole near 1 MHz.
     - serious
     - Pass L 0.35 um; feed-forward zero on the ladder. At ss_cold and 2 mA the crossover is 384 kHz and the PG
       pole 3.1 MHz (extracted core).
     - ``loop`` bench at every corner and sweep (PG pole printed). The case at ff, -40 C and 1.98 V that the
       first crossings run found is now the ff_cold corner (R6).
   * - DR5
     - Keeping the bit while VOUT is below VTARGET truncates, so the trim error reaches a whole 3 mV step; with
       the usual tap order the search also runs the wrong way.
     - serious
     - Half-step trial taps (HALF) so the search rounds; a raised code raises VOUT.
     - ``trim`` bench; ``make trim-steps`` steps VTARGET in 0.25 mV over one code step and at codes 0 and 31;
       ``logic`` bench, 50 uV either side of each of the 31 rounding boundaries on the model.
   * - DR6
     - Trim transients with a soft-start ramp and 36 accuracy runs push CI far past its time.
     - serious (aim)
     - Trim benches start settled with EN high; static code lines in startup, iq and ripple; 2 us ripple window.
     - Bench times in the CI log and in the README.
   * - DR7
     - The amplifier's own supply path is -47 dB at tt and -42.5 dB at ff_hot, not below -50 dB.
     - moderate
     - Path budgeted with its 1/beta gain; the current-mirror OTA of R14. The model carries the VFILT path, the
       filter's floor and the ladder's coupling to VIN with their phase.
     - ``psrr`` bench prints VFILT/VIN at 10 kHz; ``model`` bench, psrr_10k_error_db at 2 and 10 mA.
   * - DR8
     - EN high while VIN ramps winds the amplifier up; enable at ss_cold waits for EA_OUT to slew a large C_EA.
     - moderate
     - EN must follow a valid VIN (datasheet rule). EA_OUT was parked on NBIAS while disabled, and is parked at
       VSS since R18.
     - ``startup`` bench prints dead time and slew separately; ``make vin-ramp`` (30 us, 300 us and 1 ms ramps
       under EN high at three corners), recorded in the datasheet.
   * - DR9
     - At 1 MHz and 10 mA the feedthrough is gds-limited and the loop has no gain, so rejection is about 6 to 9 dB
       against the 20 dB stretch row.
     - moderate
     - None within the specified topology; the stretch row is printed as unmet.
     - ``psrr`` bench, psrr_1m_10ma_db.
   * - T1
     - In use the part is reset and forced with no trim clock. If reset or force were clocked, or half and
       cmp_en fell only with done, the ladder would sit at code 16 or half a step low.
     - serious
     - Asynchronous reset to code 16 with half, cmp_en and cmp_clk low; force selects code_in combinationally and
       holds half and cmp_en low.
     - ``startup`` bench: reset with a static clock, code 22 forced, prints SEL22, HALF and CMP_EN levels and the
       final output. ``logic`` bench: forced codes with the clock stopped, reset mid-search, and the reset test
       with an unknown or floating clock.
   * - T2
     - A trim started soon after EN compares a soft-starting output and ends with done high on a wrong code.
     - serious
     - Rule: EN high for at least 300 us before start. After done the tester forces the code, measures VOUT and
       rejects a part outside the rounding and comparator-offset allowance.
     - doc/trim_procedure.rst (sequence, 4.5 mV accept window, retrim and reject).
   * - T3
     - A tail current proportional to load cannot give both the 2 mA phase margin and the 10 mA rejection.
     - serious
     - A fixed 12 uA is taken from the replica current, so the load-following part is near zero at 2 mA and
       grows to about 30 uA at 10 mA.
     - ``psrr`` and ``loop`` benches at 2 and 10 mA.
   * - R1
     - At 10 mA the diode and sink noise currents reach the pass 200 times larger and are cut only by the loop
       gain, while the 10 mA loop has 73 to 79 degrees of margin unused. The limiter in triode under the sink
       turns its channel noise into sink current.
     - serious
     - XTM twice XTD, which nearly doubles the 10 mA crossover. The pair and the lvt mirror are 160 um wide, so
       that the larger tail keeps the pair's drain clear of VFILT at ss_cold and rejection at 10 mA holds. C_EA
       is two pairs smaller to make up for the 8 pF of plate fringe that the drawn array adds. The three
       attempts are in design_notes.rst.
     - ``noise``, ``psrr`` and ``loop`` benches at every corner on the extracted core; ``make crossings``
       (doc/crossings.rst).
   * - R2
     - The ladder group doubles at ss_cold, because two tap gates in series pass a 1.0 V tap with
       near-threshold overdrive at 1.71 V and -40 C, in series with the amplifier input.
     - serious
     - Tap gates are lvt at L 0.35 um, 4 and 8 um wide. The ladder group at ss_cold fell from 47.2 to about
       15 uV (schematic, ``signoff sim`` of the noise bench).
     - ``noise`` bench at ss_cold, ladder group.
   * - R3
     - Code 16 gives 1.410 V at tt, so the search has only about ten codes below the target.
     - moderate
     - The ladder ratio gave 7.5 mV (the heads of the res_high_po pieces) and the amplifier's systematic offset
       2.5 mV. The top pieces are 0.39 um shorter and code 16 gives 1.4001 V at tt and 5 mA (schematic
       operating point). In the CI run of commit f0c7f63 (extracted core) the tt trim chose code 16 with 0.075 mV
       of error.
     - ``trim`` bench at tt (vout_mid and the code), accuracy codes in the CI log.
   * - R4
     - The ripple row states a 1.8 V input at every corner, but the deck applied the corner's own supply.
     - moderate
     - The ripple deck sets the supply's DC and sine offset to 1.8 V and prints the mean input over the window
       (vin_avg, 1.795 V after the 0.5 Ohm source at 10 mA).
     - ``ripple`` bench at every corner.
   * - R5
     - ``make``, the README's main command, fails on a fresh clone with "layout of ldo_core: there is no file
       build/layout/ldo_core.gds", because the trim bench simulates the drawn core.
     - serious
     - ``trim`` and every make target that simulates the core depend on ``layout``.
     - ``make`` in a fresh clone with an empty HOME, which draws the core and prints the trim at tt.
   * - R6
     - The three sign-off corners hid the worst corner of phase margin (ff, -40 C, 1.98 V), noise (125 C) and
       rejection (ss, -40 C, 1.71 V, low passives).
     - serious
     - The lock has five corners, and the short benches sweep -40 and 125 C and 1.71 and 1.98 V at each. A zero
       resistor in series with C_EA, half a bias unit more in the fixed tail and an eight-bar supply filter met
       the rows there (design notes, "Phase margin and noise at the five corners"). The filter has four bars
       again since R14.
     - The five corners with their sweeps in ``signoff run signoff/ldo.toml`` and ``signoff/ldo_core.toml``.
   * - R7
     - The load-step note blames slewing, but the dip is mostly linear: the output pole at 2 mA (700 Ohm with
       350 pF) caps the crossover near 0.4 MHz, and a 0.5 mA step scaled by 16 gives most of the 8 mA dip.
     - moderate
     - The note is corrected and the datasheet states the load slew that keeps VOUT within 1% and within 5% at
       every corner.
     - ``make load-slew``: 2 to 10 mA steps with 3 to 300 us edges at the five corners, and 0.5 mA steps at tt.
   * - R8
     - The comparator's latch nodes carry 1 pF of MIM each so that the simulator's time step can follow them.
     - moderate
     - The load is sized for kickback. It holds off regeneration until the preamplifier has recovered from the
       strobe's kick, which reaches VTARGET through the tester's 1 kOhm. 1 pF leaves 0.01 to 0.04 mV of offset
       and decides within 50 ns (design notes, "Comparator latch load"). No bench needs a step bound: a trim with
       the step held to 10 ps at every strobe gave the same decisions.
     - ``trim`` and ``accuracy`` benches, the ``model`` bench's decision level (0.028 mV at tt), and the planted
       comparator fault (20.86 mV at tt, decision level -19.77 mV).
   * - R9
     - layout/ldo_core.tcl defines its geometry helpers three times, and the top-level wiring uses the parts'
       port offsets as numbers.
     - minor
     - One set of helpers. Ports are recorded by ``pin`` and read by ``part_port``. The parts came out identical
       to the earlier GDS except for their outlines, and the extracted capacitance of VOUT, PG, EA_OUT, VFILT,
       NTRACK and INN was unchanged to 1 aF.
     - ``signoff run signoff/ldo_core.toml`` (DRC, LVS, extraction, the planted NBIAS via fault).
   * - R10
     - The model is 6 to 15 dB optimistic at 10 and 100 MHz, while the ripple row is at 125 MHz.
     - moderate
     - The model carries the PG node's capacitive tracking of VIN, the pull from VOUT through the pass Cgd, the
       VIN-to-VOUT capacitance and the zero resistor in series with C_EA, each extracted by the model bench. With
       the extracted core at tt (commit 3912f9c) it agrees within 2.4 dB from 100 Hz to 125 MHz, and is 1.2 to
       2.4 dB optimistic from 10 to 125 MHz.
     - ``make model-records`` (doc/model.rst), and the ``model`` bench at every corner for the 10 kHz row.
   * - R11
     - The model clears cmp_out while cmp_en is low, where its interface says that the output is held.
     - minor
     - The transistor comparator's latch is cleared while disabled, so the model is right and its interface
       table now says that the output is low while cmp_en is low.
     - doc/model.rst port table; the logic bench runs the model.
   * - R12
     - In the kit's ngspice model the body of res_xhigh_po makes no noise, so the noise bench leaves out the
       filter resistor's thermal noise.
     - minor
     - Accounted for by hand from the gate-to-output transimpedance: 0.10 to 0.18 uV at 10 mA over the five
       corners at both temperatures, against a total near 55 uV (design notes, "Filter resistor noise by hand").
     - One AC run of the noise bench's circuit outside the project, described in the design notes.
   * - R13
     - The loop bench's single voltage injection between FB and INN reads the phase margin 2.3 to 3.9 degrees
       high, because the ladder's source impedance at FB is not small against the pair's gate impedance.
     - serious
     - Middlebrook's double injection in one ngspice run. The single-injection margin is still printed.
     - ``loop`` bench; tests/test_measure.py recovers a known loop through a known source-to-load ratio.
   * - R14
     - The 5T amplifier passes its own supply to EA_OUT about 1:1 in open loop, while the sink it drives is referred
       to VSS. VOUT/VFILT at 10 kHz was -36.4 to -39.9 dB over the 40 combinations of the extracted core of
       commit c52640b, the rejection at 100 Hz equalled it (36.4 to 40.1 dB), and the filter had been cut to
       4.5 kHz to hold 41.7 dB at 10 kHz and 10 mA. The plan review's DR11 and DR12 are the same case and its fix.
     - serious
     - Current-mirror OTA: a PMOS diode on each side, both copied to the output, the INN side through an NMOS
       mirror that is half the sink over half its limiter, so both copies see EA_OUT's drain level. XD7 has two
       units fewer than XD8 to keep the load-following tail's own loop negative. The soft start is 75 kOhm and
       200 pF, so the pair's Cgd moves VREF_SS half as much, and the filter is back to four bars (design notes,
       "Amplifier following its own supply" and the notes after it). In the CI run of commit d7b60c0 the own path
       is at most -68.1 dB at 2 mA and -62.1 dB at 10 mA, the rejection at 100 Hz at least 54.4 dB, and the
       filter's pole 8.55 kHz at tt.
     - ``psrr`` bench at the 20 combinations of each load, printing VOUT/VFILT at 10 kHz (a current into VFILT,
       VIN held) and the rejection at 100 Hz, tabled in the CI log by tools/psrr_table.py.
   * - R15
     - On the extracted core the model read 1.2 to 2.4 dB more rejection than the transistors from 1 MHz (2 mA)
       and 10 MHz (10 mA) up to 125 MHz at tt, and within 0.9 dB on the schematic core.
     - moderate
     - The model bench took its block values from the schematic blocks even when the transistor reference
       simulated the extracted core, so the drawn wiring's capacitance was missing from the model. The
       opened-loop deck now instantiates ldo_core and probes EA_OUT and VFILT inside it, and the model carries
       VFILT's coupling into VREF_SS. At tt the model agrees within 1.6 dB from 100 Hz to 125 MHz and within
       0.06 dB at 100 and 125 MHz.
     - ``make model-records`` at tt on the extracted core (doc/model.rst); ``model`` bench at every corner.
   * - R16
     - XT3, a 1 um wide device beside 2 um tail units, is half a unit in current only roughly.
     - minor
     - The half unit is two full units in series (XT3 and XT4), drawn side by side in the bias row.
     - LVS of the core in ``signoff run signoff/ldo_core.toml``; ``iq`` and ``psrr`` benches.
   * - R17
     - The datasheet gave neither line nor load regulation, and no line-transient curve.
     - moderate
     - A ``regulation`` record bench (four operating points a corner, code 16 forced) and a ``line_step`` bench
       (1.71 to 1.98 V and back with 1 us edges at 2 and 10 mA), both in the datasheet with the run that made them.
     - ``make regulation`` at the five corners; ``make plots`` at tt, ss_cold and ff_hot.
   * - R18
     - Start-up was not monotonic. EA_OUT, parked on NBIAS while disabled, left the sink conducting about 7 uA at
       enable, so at tt and 2 mA VOUT jumped to 0.92 to 0.95 V within 1 us of EN and fell back to 0.53 to 0.63 V
       before the soft start took over.
     - moderate
     - EA_OUT is parked at VSS, so the sink is off at enable. The start-up bench prints the largest fall of VOUT
       below its own running maximum after EN (fall_mv). In the CI run of commit d7b60c0 it is at most 16.8 mV
       (ss_cold, 2 mA, -40 C, 1.98 V), and the output stays near zero for 21 to 44 us after EN before it
       catches up with the soft start.
     - ``startup`` bench at both loads and the 20 combinations (fall_mv in each run's log).
   * - DR13
     - Once ldo_analog is drawn, the ladder and comparator fault patches of signoff/ldo.toml would edit only the
       schematics with no build step, so the rows would simulate the unpatched extraction and both faults would
       read as not caught (or fail LVS instead of the rows they aim at).
     - serious
     - Each patch draws the same slip in the block's layout script as in its schematic (the feed-forward
       capacitor's bottom plate wired to the string's VSS strap; the second load resistor drawn as three 35 um
       bars), and the fault's entry rebuilds the layout with ``make layout``, as the core's via fault does.
     - The faults check of ``signoff run signoff/ldo.toml`` (phase margin row and trim row), 3 of 3 caught in the CI
       run of commit 9c16f66.
   * - DR14
     - design/ldo_analog.spice held three ideal wire-estimate capacitors, which LVS of the drawn macro refuses.
     - moderate
     - The estimates are gone; the macro's extraction gives those wires.
     - LVS of ldo_analog in ``signoff run signoff/ldo_analog.toml`` and ``signoff run signoff/ldo.toml``, both
       passed in the CI run of commit 9c16f66.
   * - DR15
     - At 100 uA of load (a PLL held in reset, every clock gated) the output pole falls to about 45 kHz and the
       PG pole to about 0.1 MHz, both under the crossover. The project's loop bench read -11.1 to -2.1 degrees at
       tt, 100 uA and 36.9 to 49.2 degrees at 1 mA on the drawn macro of 9ed7213.
     - serious
     - A bleed (cells/ldo_bleed.spice) holds the pass near 1.7 mA whenever the load is less, and is off from
       2 mA up, so the quiescent row does not see it. The main loop's margin is at least 71.66 degrees at 0,
       100 uA and 1 mA (ff_cold, no load, 125 C, 1.98 V).
     - ``phase_margin_light`` row (``loop`` bench at 0, 100 uA and 1 mA, the 20 combinations) in ``make test`` on
       commit e7e16b9 (extracted macro), and the planted fault bleed_reference_switch_inverted.patch, which it
       caught.
   * - DR18
     - A 2 to 10 mA step with 10 us edges dipped 96.5 mV at ff_cold and more at the hot corners, because below
       its crossover the loop's output impedance is inductive and the hot corners have the least bandwidth.
     - serious
     - Targets set from that budget and made project rows: 10 us edges within 100 mV at every corner, 1 us edges
       within 300 mV (printed for the fast-edge path). The temperature-following tail of DR21 takes the hot
       corners from 239 and 215 mV to 154 and 122 mV. The rows are still missed after three attempts and stand
       in signoff/pending (design_notes.rst, "Load and line rows, three attempts").
     - ``load_step`` bench at the five corners in ``make test`` on commit e7e16b9; ``make load-slew`` for the
       other edges.
   * - DR21
     - At 10 mA and 125 C most of the tail is the replica's, so a hotter NBIAS would barely move the 10 mA
       crossover, and the six units XS1 to XS6 that copy NBIAS would take about 16 uA from the 10 mA tail.
     - moderate
     - The temperature-following current leaves the bias cell on its own port, NTEMP, and only the 2.5 units
       XT5 to XT8 of the fixed tail copy it. NBIAS and XS1 to XS6 are unchanged. On the extracted macro the 2 mA
       crossover spread fell from 2.42 to 1.64 times (least 378 kHz at ss_hot, 125 C, 1.71 V, against 256.8 kHz
       before), the 10 mA spread from 4.86 to 4.62 times, and the noise row reads 55.73 uV against 56.6.
     - Crossover table and noise row in ``make test`` on commit e7e16b9; ``temp_tail_start`` row in
       signoff/ldo_bias.toml on the extracted bias cell.
   * - DR23
     - Step and line transients of the extracted macro at every combination would add about 300 CPU-minutes.
     - moderate
     - The step and line benches run once a corner in CI, and the other edges are make targets. The loop bench
       runs at 20 points a decade, the ripple window is 1.2 us and the start-up record 200 us, each checked to
       change no figure beyond 0.5%, and the accuracy command runs both of its sweeps in one ngspice run.
     - Bench times in the CI log (tools/bench_times.py); the sum is given in the README.
   * - DR25
     - At 100 uA of load a bleed built as a current sink lifts the PG pole but leaves the output node at the
       load's resistance, so the output pole stays under the raised crossover (26 and 21 degrees at tt and
       ff_cold against 58 and 53 with a resistor).
     - serious
     - The bleed's leg is a resistor into a PMOS follower, so VOUT sees about 200 Ohm plus 1/gm while the control
       sets the current through the follower's source. Its own loop, from a cascoded pass replica into an 18 pF
       integrator, is first order: after a 0.2 to 1 mA step and back its control peaks at most 1.003 times its
       final move.
     - ``phase_margin_light`` and ``bleed_settling`` rows in ``make test`` on commit e7e16b9 (extracted macro).

Trim steps at tt
----------------

``make trim-steps`` was run at tt on 2026-12-24 (schematic, trim logic in Icarus), before the logic's
outputs were given their 2 kOhm cell drive; the tt trim at 1.400 V was unchanged after that change. Codes 11 and 12 give 1.3972 V
and 1.3998 V, a step of 2.6 mV whose midpoint is 1.3985 V. The search chose code 11 up to a VTARGET of 1.39825 V
and code 12 from 1.3985 V, so it rounds to the nearer code within the 0.25 mV step of the run, and the trim error
over the stepped range was at most 1.25 mV, half a code step. A VTARGET of 1.340 V ended at code 0 (1.3698 V)
and 1.462 V at code 31 (1.4500 V), each with done high at 100.5 us; those two miss the trim rows by design, as
they lie outside the code range. At tt the range is 1.370 to 1.450 V. In the CI run of the same day the 36
accuracy samples trimmed to codes 9 to 15, well inside the range; the code range is asymmetric because the mid
code gives 1.410 V at tt.
