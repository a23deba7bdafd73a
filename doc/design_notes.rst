Design notes
============

Failures met while building the first circuit, each with its cause and the fix taken. Figures are from
``signoff sim`` runs of the schematic at tt unless a corner or the extracted core is named.

Amplifier saturated at 10 mA
  The first operating point left EA_OUT at its upper limit and FB 20 mV low. The pass device runs at a Vsd of
  0.4 V while its diode sits at about 1 V, so with the pfet's short Early voltage the mirror gives nearer 150:1
  than 200:1 and the sink needs more current than planned. The 76 uA limiter then cut in. The sink was widened
  (W/L 2, now 8/4 um) and the limiter raised to 50 bias units.

MOS capacitor with no capacitance in AC
  With C_EA as 88 units of nfet_01v8 (20 x 20 um) the 2 mA crossover came out at 4.8 MHz. The operating point
  reports a Cgg of 74 pF, yet an AC current into the gate sees only the overlap capacitance (about 8 fF for a
  20 um wide device, whatever its length). C_EA is now 48 stacked MIM pairs, about 170 pF, which costs area that
  the layout will have to find under the output capacitor.

Icarus runs once per ngspice process
  d_cosim with Icarus cannot restart: a second analysis in the same run prints "This VVP simulation has already
  run and can not be reused" and the logic's outputs go unknown. The AC, noise and fixed-code transient benches
  therefore drive the code lines from ``benches/bench_code.spice`` (resistors standing for the logic's output
  drive at a forced code). The accuracy bench runs the trim and the sweep as separate ngspice runs of one netlist
  and seed, and fails unless both give the same code-16 output within 0.5 mV.

Logic outputs unknown at the operating point
  The DAC bridges give their undefined level (half of VIN) until the transient starts, so every select line is
  at 0.9 V in the operating point and the regulator starts 340 mV high. The trim bench waits 40 us on code 16
  before start. Benches that only need a fixed code use the static code lines.

Bridge glitches counted as clock edges
  An adc_bridge gives X between its thresholds, and 0 to X and X to 1 are both rising edges in Verilog, so the
  search saw two clock edges per period and finished in 75 us instead of 91 us. The d_cosim wrapper now holds
  the last valid level of each input.

Native follower under HSPICE compatibility
  The sign-off runs set ``ngbehavior=hsa``, which moves the nfet_03v3_nvt operating point: VFILT fell from 1.66
  to 1.57 V at 10 mA. The standard-Vt mirror (Vsg near 1.1 V at L 2 um) then pushed the input pair into triode
  and PSRR at 10 mA fell to 25 dB. The mirror is now pfet_01v8_lvt and the follower twice as wide.

Amplifier supply rejection
  With the loop gain raised, PSRR at 10 mA stopped improving near 40 dB. Injecting on VFILT alone showed that
  its path dominated: a current-mirror OTA refers a supply step to its input as gds4/gm. The mirror went from
  L 2 um to L 4 um (lvt, W/L kept), which gave 41.5 dB at tt.

Bias noise through the current limiter
  The first noise run gave 144 uV, 113 uV of it from the bias diode. The limiter sits in triode under the sink,
  so noise on its gate moves the sink current above the loop's bandwidth. A 290 kOhm, 10 pF filter on the
  limiter gate took the total to 92 uV. A larger sink (8/4 um) for its 1/f noise and wider tap gates on FB gave
  80 uV. The rest is mostly the diode, mirrored 200 times, and the stretch and binding noise rows stay open.

Comparator decisions biased by the latch state
  The SR latch's NAND inputs loaded the StrongARM outputs with a capacitance that depends on the stored state,
  and every decision repeated the previous one, so the first trim ended at code 16 with 8.8 mV of error. The
  latch outputs now drive inverters into a NOR SR latch.

Comparator held balanced by the simulator
  After that change the StrongARM stayed at its balanced point for the whole strobe, and 1 pF of MIM was put on
  each latch output so that the time step could follow it. That reason did not hold up later. The strobe's
  edges restart the step near 1 ps, and from 50 fF up a comparator deck with a 100 ns maximum step finds the same
  decision level as one held to 5 ps over every strobe. See "Comparator latch load" for the reason the load
  stays.

Soft-start capacitor
  The first startup run settled in 16 us, much faster than the 15 us time constant allows. The capacitor had
  been drawn as 4 units of 50 x 50 um (20 pF) instead of 20 units (100 pF).

Comparator offset under mismatch
  The first sign-off run with 12 mismatch samples gave trim errors up to 14.8 mV (about 7 mV sigma) and a
  trimmed error of 1.6 % at ff_hot. The preamplifier's gain was only 4, so the StrongARM's minimum-size input
  pair (2/0.15 um) set the offset. The preamplifier now has 150 kOhm loads and a 16/2 um pair (gain about 12),
  and the latch inputs are 4/0.5 um. At tt the trim error is at most 3.1 mV over the 12 samples and the trimmed
  error at most 0.83 %.

Trim-step target
  ``make trim-steps`` always ended in an error: its two targets beyond codes 0 and 31 miss the trim rows by
  design, so the whole run was reported as missed. The two end targets now run apart from the in-range steps,
  and the target checks that the search ends at code 0 and code 31.

Trim read window
  The trim deck read the code and output from 115 us whether or not done had risen, so a search that ended
  late could still print a trim error. The deck now prints the error only when done rose by 110 us, and the
  accuracy command checks the same before it sweeps the trimmed code.

Logic outputs without drive
  The digital-to-analog bridges of the trim logic drove the ladder's selects and the comparator's strobe as
  ideal sources. Each output now passes through the 2 kOhm drive of a small logic cell, as the static code
  lines of benches/bench_code.spice already did. The trim at tt is unchanged (code 12, 0.246 mV).

Noise row, second attempt
  The first attempt left 73.4 uV at tt, 92.6 at ss_cold and 83.7 at ff_hot. Two causes dominated. The diode and
  sink noise currents reach the pass 200 times larger and are cut only by the loop gain, and the 10 mA loop
  crossed at 745 kHz with 73 to 79 degrees of margin to spare. At ss_cold the two tap gates in series passed
  the 1.0 V tap with near-threshold overdrive, and their channel noise sat in series with the amplifier input
  (47.2 uV from the ladder group against 20.9 at tt).

  Tripling XTM, with lvt tap gates, gave 52.6, 47.9 and 62.4 uV, but 10 kHz rejection at 10 mA fell to 35.8 dB at ss_cold.
  With 90 uA in the amplifier VFILT sat at 1.39 V, XTM was in triode and the pair's drain was 0.24 V above its
  source, so the pair's gds carried VFILT ripple to the output. A 100 nF test capacitor on VFILT brought the
  rejection back to 49.5 dB, and one on NTRACK did nothing, which located the path.

  The fix keeps the 200:1 ratio and the filter. The pair and the lvt mirror are four and two times wider
  (160/2 and 160/4 um), which gives the pair a gm/Id near 20 and the mirror 60 mV less Vsg. XTM is twice XTD,
  which nearly doubles the 10 mA crossover, and the tap gates are lvt at L 0.35 um (4 and 8 um). With the ladder
  recentred (see below) the schematic gives:

  ======== ========== ======================== ====================== ==================
  corner   noise, uV  PSRR 10 kHz 2/10 mA, dB  PSRR 1 MHz 10 mA, dB   PM 2/10 mA, deg
  ======== ========== ======================== ====================== ==================
  tt       47.0       43.0 / 41.6              12.9                   58.4 / 56.1
  ss_cold  41.7       44.7 / 40.6              11.8                   54.4 / 54.9
  ff_hot   58.5       38.9 / 41.7              13.2                   63.9 / 60.4
  ======== ========== ======================== ====================== ==================

  An XTM of 10 um gave 52.5 uV at ff_hot but 50.4 degrees at 10 mA and 39.7 dB at ss_cold, so 8 um stays. At
  ff_hot the diode still gives 36 uV and the sink 23 uV, so the row holds there with 1.5 uV to spare.

Noise row, third attempt
  The extracted core gave 49.4, 44.4 and 60.7 uV at tt, ss_cold and ff_hot. The drawn C_EA array has about 8 pF of plate fringe to VSS on
  EA_OUT, which lowered the 10 mA crossover from 1245 to 1172 kHz, and the PG pole fell from 7.5 to 6.3 MHz.
  C_EA is now 46 pairs instead of 48, which restores the planned 170 pF. Extracted, the core gives 48.1, 43.2
  and 59.3 uV at tt, ss_cold and ff_hot, with at least 40.8 dB of 10 kHz rejection at 10 mA and 53.4 degrees
  of phase margin.

  The row holds at the three sign-off corners but not at every crossing (doc/crossings.rst). The diode and sink
  noise is bound by the 10 mA crossover, which the amplifier's gm sets. In weak inversion that gm goes as 1/T,
  so the crossover spreads 2.5 times between ff at -40 C and ss at 125 C. The cold end already sets the phase
  margin, so the hot end cannot be given more bandwidth with this tail. Two schematic trials at the crossings
  showed the trade. With the output capacitor cut to 55 pairs (200 pF) the margin at ff, -40 C and 1.98 V rose
  from 40.1 to 45.0 degrees at 10 mA and from 47.7 to 52.5 at 2 mA, and noise at ss, 125 C, 1.71 V fell only
  from 65.0 to 63.7 uV; the specification asks for about 300 pF, so Cout stays. With XTM back to 6 um as well,
  the ff, -40 C margin was 52.7 degrees, but noise at ff_hot rose to 66.1 uV, which misses a sign-off corner.

Code 16 off centre
  Code 16 gave 1.410 V at tt and 5 mA. FB sat at 1.0018 V, a systematic offset of the amplifier of +1.8 mV that
  changes with load (about -0.6 mV at 10 mA), and VOUT/FB was 1.4075 instead of 1.400, because the heads of the
  res_high_po pieces add to the nominal section values. The ladder ratio gave 7.5 mV of the 10 mV and the offset
  2.5 mV. The top pieces are now 0.39 um shorter, and code 16 gives 1.4001 V at tt and 5 mA.

Trim run and sweep apart by half a millivolt
  With the extracted core the accuracy bench stopped at ss_cold, because the code-16 output of the trim run
  differed from the sweep's by 0.54 mV. The trim transient read that output from 15 to 19 us, while the
  reference's 15 us soft start was still settling from the disturbed operating point (VREF_SS moved 0.4 mV
  between 6 and 19 us). The trim deck now waits 40 us before start and reads the output from 35 to 39 us, and
  the two runs then agree within 0.2 mV at ss_cold.

Metal5 notch at the short C_EA column
  With C_EA at 46 pairs its last column holds 10 units instead of 12, and the m5 bridge on that column's west side
  stopped two rows short of its neighbour's, leaving an m5 notch under 1.6 um (met5.2 in both DRC decks). A short
  last column now keeps its bridge as tall as a full one.

Extracted devices counted as other noise
  After extraction the noise groups lost their block names (the devices are X0 to X750 inside ldo_core), so the
  whole drive and amplifier fell into one group. tools/measure.py now reads the extracted netlist from the run
  folder and groups each device by its nets (PG, EA_OUT, NTRACK, VFILT and the blocks' inner nets). Series
  resistors are merged by the extraction, so their inner nets have no names, and they are grouped by model.

Output collapses on a fast load step
  A step from 2 to 10 mA with a 100 ns edge (benches/load_step.sp, extracted core, tt) pulled VOUT down to 0.38 V
  and the return step pushed it up by 370 mV. We first put this down to slewing of EA_OUT on C_EA with the fixed
  tail, but the dip is mostly linear. At tt on the extracted core of commit e91b621 a 0.5 mA step from 2 mA dips
  8.4 mV with 10 us edges and 87 mV with 1 us edges, and 16 times the first is 134 mV of the 146 mV that the
  8 mA step with 10 us edges gives. At 2 mA the output pole (700 Ohm with 350 pF, 0.65 MHz) holds the crossover
  near 0.4 MHz, and that bandwidth sets the dip, which no slew boost on EA_OUT would change. No fix was made
  within the specified topology and its 300 pF. The datasheet states the load slew that the regulator supports,
  from ``make load-slew`` at the five corners: a ramp from 2 to 10 mA and back over 300 us keeps VOUT within 1%,
  and one over 100 us within 5%.

Comparator level out of the model bench's reach
  With the planted comparator fault (one preamplifier load 105 um instead of 150 um) the model bench stopped with
  "OUT never set": its VTARGET ramp spanned only 8 mV about VOUT, and the faulty comparator trips at -19.8 mV. A
  bench that stops on a large offset hides the figure that the fault should move. The bench now ramps 128 mV
  first and then 4.8 mV about the level found, and the fault reads -19.8 mV against 0.03 mV on the clean tree.

Model rejection 2 dB high at 10 mA
  The first model read the rejection at 10 kHz and 10 mA 2.1 dB above the transistors at tt. It took the supply
  filter as a single pole and left out VIN's coupling into FB through the ladder's switch wells and the select
  lines, which are pulled to VIN. At 10 mA the amplifier's VFILT path is larger than the feed-through and lags it
  by about 95 degrees, so both small terms move the sum. The model now carries the filter's floor (0.10 through
  the native's drain) and the ladder coupling (36 ns, 218 kHz pole), and agrees within 0.34 dB at every corner.

Loop gain read high by a single injection
  The loop bench injected one voltage between FB and INN. Near a 2 MHz crossover the ladder's source impedance at
  FB (about 29 kOhm, less the feed-forward capacitor) is not small against the pair's gate impedance, so the
  voltage ratio is Tv = T (1 + Zs/Zl) + Zs/Zl, and the margin read 3.7 to 5.0 degrees high at 10 mA and 2.4 to
  2.8 degrees high at 2 mA. The bench now runs Middlebrook's double injection in one ngspice run. A 1 V sweep
  through Vinj gives Tv = -v(fb)/v(inn), and a 1 A sweep into FB with Vinj as the ammeter gives
  Ti = (1 - i(vinj))/i(vinj). The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2). We inject the current on the
  ladder side, so i(vinj) is the amplifier's own current and i(vinj) + 1 never cancels at low frequency. On the
  extracted core of commit 00d32f5, ff_cold at 10 mA, -40 C and 1.98 V has 34.6 degrees, not 38.3.
  ``phase_margin_single_deg`` is still printed so that the difference shows in the logs.

Phase margin and noise at the five corners
  With the five locked corners and their sweeps, the extracted core of commit 00d32f5 missed three rows. The
  margin fell to 34.6 degrees at ff_cold, 10 mA, -40 C and 1.98 V (double injection), noise rose to 70.3 uV at
  ss_hot, 125 C, and rejection at 10 kHz fell to 38.6 dB at ss_cold, 10 mA, 1.71 V. The pair and the sink run
  near weak inversion (gm/Id of 31 and 14 at 2 mA and -40 C, 20 and 10.5 at 125 C), and their currents do not
  follow temperature, so the 10 mA crossover went from 0.87 MHz at 125 C to 2.26 MHz at -40 C and 1.98 V.

  Attempt 1, a tail that grows with temperature. We put a delta-Vgs reference in the amplifier (a 16/2 um nfet at
  NBIAS over a res_high_po of l=38, mirrored to the fixed tail) and read its current on the schematic at 2 mA.
  In moderate inversion, and with the resistor's own rise, it grew only 1.24 times from -40 to 125 C (2.14 to
  2.65 uA at tt). The passives then work against it, because the locked corners pair cold with low resistance
  and hot with high resistance. At -40 C the current was 2.46 uA at ss_cold and at 125 C 2.36 uA at ff_hot, so
  the cold corners got more tail than typical and the hot ones no more. A current referenced to a kit resistor
  cannot hold gm across these corners, and a current free of the resistor needs a translinear stage that the
  noise and headroom budgets do not leave room for. The trial was not kept.

  Attempt 2, a zero in the compensation. A resistor in series with C_EA puts a zero at 1/(2 pi R C_EA), which
  takes the phase of the 10 mA output pole (140 Ohm with about 360 pF, 3.2 MHz) and lets the loop keep its margin
  where the crossover is widest. On the schematic at -40 C and 1.98 V (single injection, before the bench
  change):

  ========= ========================= ========================= ===========================
  R_z       ff_cold PM 2 / 10 mA, deg ss_hot PM 2 / 10 mA, deg  noise at 125 C, uV (ss_hot)
  ========= ========================= ========================= ===========================
  none      45.1 / 37.5               47.8 / 42.4               66.5
  300 Ohm   53.8 / 69.4               56.9 / 75.0               58.6
  600 Ohm   61.6 / 73.6               65.1 / 79.3               53.0
  ========= ========================= ========================= ===========================

  Noise falls as well, because the loop keeps gain up to a higher frequency and cuts more of the diode and sink
  noise. Above 600 Ohm the 10 mA crossover reaches 4.7 MHz at -40 C, about half the PG pole, and the gain margin
  falls to 11 dB. With a res_high_po_5p73 of l=9 (about 580 Ohm) the extracted core left only 0.8 dB of
  10 kHz rejection at 2 mA (36.8 dB at ff_hot, 125 C, 1.71 V), where the loop gain is least, so we traded some of
  the 2 mA margin for loop gain. On the schematic at -40 C and 1.98 V (2 mA margin at ff_cold, 10 mA margin at
  ss_hot) and at 125 C and 1.71 V (2 mA rejection at ff_hot):

  ================== ======== ================ ================= ====================
  extra tail         R_z      PM 2 mA, deg     PM 10 mA, deg     rejection 2 mA, dB
  ================== ======== ================ ================= ====================
  none               l=9      55.8             65.7              37.2
  W 1 um             l=9      52.3             65.2              39.7
  W 1 um             l=11     54.9             58.3              39.7
  W 2 um             l=11     51.9             57.5              41.6
  W 2 um             l=13     54.6             50.8              41.6
  ================== ======== ================ ================= ====================

  We took half a bias unit (W 1 um) in the fixed tail, about 5 uA in all, and R_z of l=10 (about 640 Ohm, zero
  near 1.5 MHz). On the extracted core at commit e91b621 the least margin is 53.4 degrees, the 2 mA rejection
  39.3 dB, the 10 mA rejection 41.7 dB and the worst noise 53.4 uV.

  The zero makes the loop gain nearly flat between the zero and the output pole, so the crossover moves further
  with temperature than before, not less. With l=9 and no extra tail the schematic spread was 2.6 times at 2 mA
  (219 to 562 kHz) and 4.3 times at 10 mA (1.02 to 4.37 MHz), against the 1.5 times that was aimed at, which the
  design does not meet. The rows no longer depend on it, because the margin at the wide end is set by the zero and
  not by the crossover. In the CI run of commit f0c7f63 (extracted core, double injection, tools/crossover_table.py
  in the CI log) the crossover spread 2.41 times at 2 mA (250.9 kHz at ss_hot, 125 C, 1.71 V to 604.8 kHz at
  ff_cold, -40 C, 1.98 V) and 4.36 times at 10 mA (0.997 MHz at ss_hot, 125 C, 1.71 V to 4.35 MHz at ff_hot, -40 C,
  1.98 V), against the 1.5 times aimed at. The least margin was 53.4 degrees at 2 mA (ff_cold, -40 C, 1.98 V) and
  61.4 degrees at 10 mA (ff_hot, -40 C, 1.98 V). The crossover f_c and the margin at each combination in that run:

  ========= ====== ====== ================= ============ ================= ==============
  Corner    T, C   VIN, V f_c 2 mA, kHz     PM 2 mA, deg f_c 10 mA, kHz    PM 10 mA, deg
  ========= ====== ====== ================= ============ ================= ==============
  tt        -40    1.71   515.7             61.86        2985              80.21
  tt        -40    1.98   554.6             57.96        3851              68.28
  tt        125    1.71   276.5             71.84        1104              97.07
  tt        125    1.98   306.2             67.67        1538              91.42
  ss_cold   -40    1.71   545.5             57.98        2516              81.36
  ss_cold   -40    1.98   586.7             54.13        3393              71.84
  ss_cold   125    1.71   294.7             68.79        1025              92.02
  ss_cold   125    1.98   326.3             64.56        1400              87.57
  ss_hot    -40    1.71   474.4             65.64        2998              80.15
  ss_hot    -40    1.98   512.2             62.09        3976              66.59
  ss_hot    125    1.71   250.9             75.02        997.3             102.2
  ss_hot    125    1.98   279               71.11        1499              95.7
  ff_cold   -40    1.71   564.9             57.56        3058              76.94
  ff_cold   -40    1.98   604.8             53.37        3745              67.92
  ff_cold   125    1.71   304               68.4         1192              91.26
  ff_cold   125    1.98   335.1             64.01        1573              86.05
  ff_hot    -40    1.71   492.5             65.34        3652              72.32
  ff_hot    -40    1.98   529.4             61.49        4351              61.44
  ff_hot    125    1.71   259.4             74.66        1220              101.1
  ff_hot    125    1.98   286.9             70.62        1746              92.44
  ========= ====== ====== ================= ============ ================= ==============

Stretch rows at the five corners
  The two stretch rows, noise at most 40 uV and rejection at 1 MHz and 10 mA at least 20 dB, miss at the hot end in
  the CI run of commit f0c7f63 (extracted core): 53.4 uV and 12.66 dB at ss_cold, 125 C, 1.71 V. At 125 C the 10 mA
  crossover is 1.0 to 1.7 MHz, so at 1 MHz the loop has almost no gain left, and the diode and sink noise, mirrored
  200 times to the pass device, is cut least there. The attempts at noise are the second and third above and the
  zero resistor, which took the hot noise from 66.5 to 53.0 uV on the schematic. Meeting either row would need
  about twice the hot crossover, while at -40 C the 10 mA crossover already reaches 4.35 MHz, about a third of the
  PG pole (11.7 MHz at tt), and the gain margin there is 11.6 dB (ff_hot, -40 C, 1.98 V). No fix was taken; both
  rows stay printed as missed and stand in signoff/pending. The figures of that run at each combination:

  ========= ====== ====== =========== ========================
  Corner    T, C   VIN, V noise, uV   rejection 1 MHz, dB
  ========= ====== ====== =========== ========================
  tt        -40    1.71   33.7        18.42
  tt        -40    1.98   31.8        23.35
  tt        125    1.71   50.6        13.60
  tt        125    1.98   50.4        18.41
  ss_cold   -40    1.71   35.4        17.39
  ss_cold   -40    1.98   32.7        22.26
  ss_cold   125    1.71   53.4        12.66
  ss_cold   125    1.98   52.5        17.50
  ss_hot    -40    1.71   34.6        18.07
  ss_hot    -40    1.98   32.2        24.08
  ss_hot    125    1.71   51.6        13.51
  ss_hot    125    1.98   51.2        18.78
  ff_cold   -40    1.71   32.4        19.23
  ff_cold   -40    1.98   31.1        22.91
  ff_cold   125    1.71   50.0        13.52
  ff_cold   125    1.98   49.7        17.96
  ff_hot    -40    1.71   31.7        20.14
  ff_hot    -40    1.98   30.6        25.03
  ff_hot    125    1.71   48.4        14.40
  ff_hot    125    1.98   48.6        19.28
  ========= ====== ====== =========== ========================

Rejection at ss_cold with low passives
  With low resistance and capacitance the filter pole rose from 8.9 kHz to about 12 kHz, VFILT carried -3.1 dB of
  the input at 10 kHz, and the amplifier's own VFILT path held the 10 mA rejection at 38.4 dB at ss_cold, -40 C
  and 1.71 V (schematic, with R_z). More filter resistance gave, at that combination:

  ============ ===================== ========================
  Filter bars  VFILT/VIN at 10 kHz   rejection at 10 mA, dB
  ============ ===================== ========================
  4            -3.1 dB               38.4
  5            -4.0 dB               39.2
  6            -4.9 dB               40.0
  8            -6.5 dB               41.5
  ============ ===================== ========================

  An lvt mirror of 320/8 um instead of 160/4 um, with four bars, gave 39.6 dB, which is not enough and costs four
  times the mirror's area. The filter then got eight bars (about 1.8 MOhm at tt) on its 20 pF, so its pole was
  near 4.5 kHz at tt and 6 kHz with low passives instead of near 8 kHz. The follower draws no gate current, so the
  larger resistor moved no operating point, and the filter's start from a cold VIN took about twice as long. A
  pole that far below the specification's 8 kHz was a departure from it, and it stood in signoff/pending until
  the amplifier was changed (see "Supply filter back near 8 kHz").

Filter resistor noise by hand
  In the kit's ngspice model the body of res_xhigh_po makes no noise, so the noise bench leaves out the filter
  resistor's thermal noise. We accounted for it with one AC run of the noise bench's circuit outside the
  project: a 1 A current into the follower gate gives the transimpedance Z(f) to VOUT, and the resistor's noise
  is the integral of 4kT/R times the squared magnitude of Z from 100 Hz to 1 MHz, with R read from a separate copy of the eight bars. At
  10 mA (schematic, all five corners at -40 and 125 C) R is 1.50 to 2.03 MOhm, the density at VOUT at 100 Hz
  is 1.1 to 2.2 nV/rtHz, and the integrated figure is 0.10 to 0.18 uV, worst at ss_cold and 125 C. That adds
  less than 0.001 uV to a 55 uV total in quadrature. The run also shows that the modelled resistance does not
  change with temperature (1.7678 and 1.7681 MOhm at tt at 125 and -40 C). These figures are for the eight-bar
  filter and the 5T amplifier. The hand calculation was not repeated for the four-bar filter, because the
  current-mirror amplifier passes VFILT to VOUT about 25 dB less at 10 kHz and the term was already negligible.

Cell outlines at half size
  The amplifier's and gate drive's outlines came out half size in the GDS (54.95 by 37.945 um against a cell of
  109.9 by 74.8 um). Magic reads FIXED_BBOX in the current units, lambda by default. The supply filter set its
  outline under ``snap internal``, which switches the units to internal ones and leaves them there, and the
  parts drawn after it had their lambda values read as internal units. Every outline is now set through one
  helper in lambda, and no part changes the snap. The outline is not electrical, so DRC, LVS and extraction
  were not affected.

Comparator latch load
  The latch load matters for kickback. Each strobe pulls the preamplifier outputs down by about 180 mV, and they
  recover with a 5.5 ns time constant. The kick reaches VTARGET through the tester's 1 kOhm but not the low
  impedance of VOUT, so a latch that regenerates during it decides on a false input. On the schematic comparator
  and bias cell alone (decision level from a ramp at 0.025 mV resolution, scratch decks outside the project):

  =========== ==================================== ==================================================
  load a side offset at tt / ss_cold / ff_hot, mV    slowest decision at 12 uV, tt / ss_cold / ff_hot
  =========== ==================================== ==================================================
  none        -0.38                                0.9 ns (tt)
  100 fF      0.18                                 5.6 ns (tt)
  200 fF      0.13 / 0.16 / 0.21                   10 / 12 / 13 ns
  500 fF      0.06 / 0.085 / 0.085                 20 / 27 / 32 ns
  1 pF        0.012 / 0.036 / 0.012                37 / 47 / 46 ns
  =========== ==================================== ==================================================

  With VTARGET fed through 1 Ohm every load reads zero, which confirms the path. We kept 1 pF, because its
  slowest decision still uses less than a tenth of the 500 ns strobe. The trim at tt gave the same five
  decisions, code 16 and 0.015 mV with the step held to 10 ps for the first 6 ns and 50 ps for the next 80 ns of
  every strobe, so the benches need no step bound.

Trim bench time
  The trim transient (145 us at a 20 ns step) took about 115 s, four fifths of every accuracy sample. Most of its
  14,600 time points came from the tester clock. Each corner of the 2 ns pulse, with 5 fF on the net behind
  100 Ohm, restarted the step near 1 ps. The clock keeps its 2 ns edges but loses the pin capacitor, whose
  sub-ps time constant changes no edge. The deck runs to 132 us with a 100 ns maximum step, uses KLU and saves
  only the measured nets, and it reads the code and output from 127 us, so done must rise by 122 us. The sweep
  skips the direct Newton attempt, which failed at most of its points and fell back to gmin stepping. A trim
  at tt takes about 85 s instead of 119 s. A 1 MHz sine in place of the pulse took 35 s, but a tester clock
  has edges, so the pulse stays. Codes, the trimmed and untrimmed figures and the code-16 check are unchanged at
  tt, ss_cold and ff_hot, and the trim error moves by at most 2 uV.

Amplifier following its own supply
  The five-corner core met every row, but its rejection below the filter pole was the amplifier's own supply
  path. With a current injected into VFILT and VIN held, VOUT/VFILT at 10 kHz was -36.4 to -39.9 dB over the
  40 combinations of the extracted core of commit c52640b, and the rejection at 100 Hz equalled it (36.4 to
  40.1 dB). In the 5T form the diode node of the PMOS mirror follows VFILT, so the diode-side pair device sees
  every VFILT step on its drain and the imbalance is copied to the output. EA_OUT moved with VFILT about 1:1 in
  open loop, while the sink that it drives is referred to VSS, so VFILT was rejected only by the amplifier's
  gain. The eight-bar filter had been compensating for that.

  The amplifier is now the current-mirror OTA proper. Each pair device has its own PMOS diode (XM3, XM4), XM6
  copies the INP side to OUT and XM5 copies the INN side into an NMOS mirror (XM7, XM8) that pulls OUT down.
  OUT then sees VFILT only through XM5 and XM6, whose steps cancel when both copies sit at the same
  drain-source voltage. XM7 is therefore half the sink (8/4 um) over half of its limiter (25 units of the
  limiter's 2/2 um on NBIAS), which puts its diode within 15 mV of EA_OUT at 10 mA. The cancellation turned out
  to be sensitive to that level. With 80/2 um copies at ss_cold, 10 mA and 1.71 V (schematic):

  ================= ================ =========================================
  XM7 and XM8 W, um n7 - EA_OUT, mV  VOUT/VFILT at 10 kHz, -40 / 125 C, dB
  ================= ================ =========================================
  6                 +47              -58.0 / -45.8
  8                 -15              -60.4 / -64.9
  11                -53              -54.5 / -52.1
  ================= ================ =========================================

  Where VFILT - EA_OUT is smallest (0.38 V at ss_cold, 10 mA, 1.71 V) the copies sit close to saturation and
  their gds changes fast with the drain voltage, so longer and wider copies help. At the same point, with XM7
  and XM8 at 8/4 um and equal limiter units:

  ================ =========================================
  PMOS W/L, um     VOUT/VFILT at 10 kHz, -40 / 125 C, dB
  ================ =========================================
  20/1             -51.6 / -53.0
  40/1             -53.7 / -55.8
  40/2             -56.6 / -61.9
  60/1.5           -57.9 / -61.3
  80/2             -60.4 / -64.9
  160/2            -61.2 / -64.4
  120/3            -62.7 / -68.0
  160/4            -63.8 / -69.4
  ================ =========================================

  The mirror poles set the upper end (see the next two notes), so the copies are 80/2 um.

Amplifier output conductance below zero at 10 mA
  With equal limiter units under XM7 and XM8 the loop bench stopped at 14 of its 40 points, all at 10 mA, with
  "loop gain: positive feedback at the lowest frequency". The loop gain read -6200 at 100 Hz and turned toward
  -90 degrees above 1 kHz, the mark of a right-half-plane pole at EA_OUT. The load-following tail closes a second
  loop: EA_OUT raises the sink current, PG falls, the replica's current and the tail grow, and the extra tail
  current reaches OUT through both halves of the OTA. With the two paths' gains equal it cancels, but where the
  NMOS diode sat a few millivolts above EA_OUT the INP path won, and against the OTA's very small output
  conductance that was enough to make the net conductance negative. The closed loop still settled, but only
  because the main loop gain was large. XD7 now has 23 units and XD8 25, so XM8 copies a few percent more and the
  tail loop is always negative, with margin for the mirrors' mismatch. The offset that this adds is small
  against the trim range. The model bench reads the amplifier's offset at tt as 0.74 mV at 2 mA and 1.57 mV at
  10 mA. The own path improved as well, to -66.0 dB at ss_cold, 10 mA, -40 C and 1.71 V.

Mirror poles against the margin
  With 120/3 um copies and the tilted limiter the 10 mA margin fell to 47.6 degrees at ff_hot, -40 C and 1.98 V,
  where the crossover is widest (about 5 MHz). With 80/2 um it is 56.3 degrees, and the own path is still at most
  -65 dB at every combination on the schematic. XD7 at 21 units (more tilt) cost another 3.8 degrees with the
  120/3 um copies.

Supply filter back near 8 kHz
  Once the amplifier rejects its own supply the filter is no longer in the rejection's path below its pole, so it
  has four res_xhigh_po bars again (about 0.9 MOhm on 20 pF). The model bench reads the pole at 8.93 kHz at tt,
  11.85 kHz with low passives and 6.94 kHz with high ones (schematic). On the schematic the rejection at 10 kHz
  and 10 mA is at least 52.1 dB at every combination (41.7 dB on the extracted 5T core), and the 2 mA row, which
  the loop gain and the pass device's feed-through set, is at least 41.0 dB (39.3 dB before).

Start-up jump from the parked output
  EA_OUT was parked on NBIAS while disabled, near the sink's threshold. The sink is four times the bias diode's
  W/L, so it conducted about 7 uA as soon as EN rose, and the pass device put 200 times that into the load before
  the soft start had begun. At tt and 2 mA VOUT jumped to 0.92 to 0.95 V within 1 us, fell back to 0.53 to 0.63 V
  and only then followed the soft start. EA_OUT is now parked at VSS, so the sink is off at enable. The output
  stays at zero while VREF_SS rises past the pair's threshold and the 5 uA tail charges C_EA up to the sink's
  threshold (20 to 43 us, the bench's dead time), then catches up with the soft start. The start-up bench prints
  the largest fall of VOUT below its own running maximum after EN (fall_mv). On the schematic it was at most
  16 mV (ss_cold, 2 mA, -40 C, 1.98 V), where it had been 387 to 621 mV, and the start-up time at most 105.7 us.

Own path at 10 kHz on the extracted core
  The first extracted run of the new amplifier read VOUT/VFILT at 10 kHz and 10 mA as -59.2 dB at ss_hot, -40 C,
  1.71 V and -60.0 dB at ss_cold there, against -65.4 and -66.0 dB on the schematic. At 100 Hz the same points
  read -66.0 dB, so most of the loss grew with frequency. VFILT moves the diode node d1 with it, and the pair's
  Cgd, with about 12 fF of extracted wiring capacitance between d1 and VREF_SS beside it, carries that step onto VREF_SS, which
  is the soft-start node and has about 110 kOhm of impedance at 10 kHz. VREF_SS/VFILT read -65.4 dB there, and a
  10 nF test capacitor on VREF_SS brought the own path to -65.0 dB. The INN side is held by the ladder and the
  loop, so the two couplings do not cancel. The soft start is now 75 kOhm and 200 pF (the same 15 us, stacked
  MIM on the area of the old 100 pF), which halves that impedance and halves the resistor's noise power. The own
  path is then -62.1 dB at ss_hot, -40 C, 1.71 V and 10 mA, the worst of the 40 points (extracted core).

Degeneration units lost in the layout
  After the first rebuild LVS reported XD8 as W=48 in the layout against 50 in the schematic. Device names were
  numbered within a row only, so both degeneration rows produced an ``xd8_12``, and Magic's generator reused the
  existing cell instead of making a second one. Every device name now carries its row's name.

Tail loop under mismatch
  The tilt between XD7 and XD8 must hold the sign of the tail loop against the mirrors' random mismatch. A loop
  run outside CI (``signoff sim`` of the loop bench from a private configuration with a 10-sample mismatch row,
  extracted core, 10 mA at tt, ss_cold and ff_hot, -40 and 125 C, 1.71 and 1.98 V) measured every one of the 120
  samples, and the least margin was 56.8 degrees (ff_hot, -40 C, 1.98 V).

Margin and noise aims
  The loop aims at 55 degrees of margin and 50 uV of noise at every combination, above the rows' 50 degrees and
  60 uV. On the extracted core the least margin is 53.95 degrees (ff_cold, 2 mA, -40 C, 1.98 V) and the worst
  noise 55.4 uV (ss_cold, 125 C, 1.71 V), both met rows that miss their aims. The amplifier's four PMOS devices
  add their noise to the pair's, as the plan expected (about 56 uV). Three changes were tried on the schematic
  (``signoff sim --schematic`` of loop, noise and psrr at the combinations that set each figure), against the
  rejection target of 39 dB at 10 kHz and 2 mA:

  ================================== ================ ================= =========== ====================
  Change                             PM 2 mA, ff_cold PM 10 mA, ff_hot  noise, uV   rejection 2 mA, dB
  ================================== ================ ================= =========== ====================
  none (the design)                  54.6             56.1              53.8        41.0
  R_z l=11                           55.9             51.9              53.2        41.0
  no half unit in the tail           57.8             56.9              54.1        38.7
  feed-forward capacitor 6 units     54.7             62.2              58.2        41.0
  feed-forward capacitor 14 units    53.6             53.3              51.4        41.0
  14 units, no half unit, R_z l=9    55.6             58.2              52.3        38.7
  ================================== ================ ================= =========== ====================

  Margin at 2 mA, noise at the hot end and rejection at 2 mA pull against each other through the fixed tail
  and the compensation, and no change met all three aims. The design keeps its values, and the aims stay missed
  with the figures above (margin is at -40 C and 1.98 V, noise at ss_cold, 125 C, 1.71 V, rejection at
  ss_hot, 125 C, 1.71 V). Extracted figures run about 0.6 degrees and 0.7 dB lower and 1.6 uV higher.

  The design's own figures at every combination, from the CI run of commit d7b60c0 (extracted core), are below.
  They are also the stretch rows' figures for the current-mirror amplifier (noise at most 40 uV, rejection at
  1 MHz and 10 mA at least 20 dB, both printed and missed). The attempts in the table above were run only at the
  combinations that set each figure, on the schematic.

  ========= ====== ====== ============ ============= =========== ====================
  Corner    T, C   VIN, V PM 2 mA, deg PM 10 mA, deg noise, uV   rejection 1 MHz, dB
  ========= ====== ====== ============ ============= =========== ====================
  tt        -40    1.71   62.55        81.07         35.1        18.42
  tt        -40    1.98   58.42        67.37         33.0        23.51
  tt        125    1.71   72.27        97.60         52.3        13.74
  tt        125    1.98   68.06        92.06         51.8        18.65
  ss_cold   -40    1.71   58.55        82.76         37.1        17.14
  ss_cold   -40    1.98   54.40        72.04         34.0        22.26
  ss_cold   125    1.71   69.21        92.03         55.4        12.63
  ss_cold   125    1.98   64.88        88.00         54.1        17.60
  ss_hot    -40    1.71   66.28        81.38         36.2        17.91
  ss_hot    -40    1.98   62.50        65.56         33.5        24.25
  ss_hot    125    1.71   75.41        102.70        53.4        13.55
  ss_hot    125    1.98   71.45        96.20         52.6        18.99
  ff_cold   -40    1.71   58.30        77.67         33.7        19.35
  ff_cold   -40    1.98   53.89        67.38         32.3        23.02
  ff_cold   125    1.71   68.77        91.64         51.6        13.75
  ff_cold   125    1.98   64.32        86.72         51.1        18.20
  ff_hot    -40    1.71   66.15        71.48         32.9        20.39
  ff_hot    -40    1.98   62.14        59.02         31.8        25.38
  ff_hot    125    1.71   74.99        101.80        49.9        14.72
  ff_hot    125    1.98   70.93        92.49         49.7        19.65
  ========= ====== ====== ============ ============= =========== ====================

  On the extracted macro (CI runs of commits 9c16f66 and b612095, equal in every figure) the same worst cases are
  53.19 degrees (ff_cold, 2 mA, -40 C, 1.98 V), 56.6 uV (ss_cold, 125 C, 1.71 V) and 12.43 dB at 1 MHz (same
  combination), so the drawn bias cell, ladder and comparator cost 0.7 degrees, 1.2 uV and 0.2 dB. Both aims and
  both stretch rows stay missed, and no further attempt was made on the drawn macro. Its figures at every
  combination:

  ========= ====== ====== ============ ============= =========== ====================
  Corner    T, C   VIN, V PM 2 mA, deg PM 10 mA, deg noise, uV   rejection 1 MHz, dB
  ========= ====== ====== ============ ============= =========== ====================
  tt        -40    1.71   61.80        80.92         35.7        18.30
  tt        -40    1.98   57.75        67.29         33.5        22.99
  tt        125    1.71   71.30        96.40         53.4        13.61
  tt        125    1.98   67.19        91.38         52.9        18.45
  ss_cold   -40    1.71   57.65        81.97         37.8        16.88
  ss_cold   -40    1.98   53.61        71.72         34.6        21.52
  ss_cold   125    1.71   68.13        90.75         56.6        12.43
  ss_cold   125    1.98   63.88        87.03         55.3        17.27
  ss_hot    -40    1.71   65.53        81.38         36.9        17.93
  ss_hot    -40    1.98   61.83        65.45         34.1        24.08
  ss_hot    125    1.71   74.49        101.50        54.5        13.48
  ss_hot    125    1.98   70.62        95.68         53.7        18.94
  ff_cold   -40    1.71   57.52        77.34         34.2        19.00
  ff_cold   -40    1.98   53.19        67.22         32.8        22.13
  ff_cold   125    1.71   67.74        90.50         52.7        13.53
  ff_cold   125    1.98   63.38        85.93         52.2        17.83
  ff_hot    -40    1.71   65.50        71.58         33.5        20.44
  ff_hot    -40    1.98   61.54        58.95         32.3        25.04
  ff_hot    125    1.71   74.14        100.90        50.9        14.65
  ff_hot    125    1.98   70.17        92.34         50.7        19.60
  ========= ====== ====== ============ ============= =========== ====================

Comparator layout
  The first drawing (layout/ldo_comparator.tcl, checked by signoff/ldo_comparator.toml) put the load resistors
  in a column beside the matched rows and the logic below them. On its extraction the row's bench
  (benches/cmp_decision.sp, six strobes at +-dv alternating) gave three wrong decisions at ff_cold at 0.2 mV,
  and with VTARGET fed through 1 Ohm the comparator still decided one way at 0.15 mV. Dropping the extracted
  capacitors net by net located it on the preamplifier outputs, whose 150 kOhm loads leave them open to
  coupling: the trunks of the latch's output inverters (i1, i2) ran beside da and db from the logic at the
  bottom, unequally (1.72 and 1.91 fF), and the resistor column gave db 2.4 fF more than da. At ff_cold the
  latch decides while the strobe's kick on da and db is still decaying, so their time constants must match.

  The drawing now mirrors everything from the resistors up to the latch loads about one axis: resistors as
  d A A A B B B d in the middle at the bottom, trunks of each net and its twin at mirrored places, twins on one
  track level wherever their strips lie on opposite sides, a VSS track between da or db and the latch outputs,
  and the logic above the caps, reached through the gap between them. Extracted, da and db carry 14.06 and
  14.15 fF and the latch outputs 58.52 and 58.54 fF of wiring. The level that decides, from six-strobe runs
  at 2 uV steps through 1 Ohm and 20 uV steps through 1 kOhm:

  =========== ================================ ==========================================
  corner      through 1 Ohm (layout's own), mV through 1 kOhm, extracted (schematic), mV
  =========== ================================ ==========================================
  tt          under 0.002                      0.02 to 0.04 (under 0.02)
  ss_cold     0.002 to 0.005                   0.02 to 0.04 (0.02 to 0.04)
  ss_hot      0.002 to 0.005                   under 0.02 (under 0.02)
  ff_cold     0.01 to 0.02                     0.12 to 0.14 (0.14 to 0.16)
  ff_hot      under 0.002                      0.02 to 0.04 (under 0.02)
  =========== ================================ ==========================================

  ff_cold, which the latch-load table above leaves out, is where the kick through the tester's resistance
  matters most; the row's 0.2 mV holds there with about 0.06 mV to spare. Giving db's pair track the length of
  da's, or a ptail track on each side, matched the wires better by eye but moved the 1 Ohm level to 0.03 to
  0.05 mV or more, because each changed the total capacitance of one node by 0.5 to 1.5 fF.

Bias cell layout
  Three slips of the first drawing of layout/ldo_bias.tcl, each caught by signoff/ldo_bias.toml. The MIM units
  came out 30 by 30 um, because the generator clips w and l at its wmax and lmax (30 um by default), which the
  shared stacked-pair helper now raises when a unit is larger. A copy of the stacked pair anchored the type-a
  upper cap on its west edge instead of its east edge, which put every such cap past the array's end, shorted
  VSS to VREF_SS and merged the plates in LVS; the cell now uses the helper that the core's arrays use. The
  resistor band's NBIAS track sat 0.4 um above the pfet row's top gate track (met2.2 in both decks), and the
  resistor tracks now start one track pitch higher.

Trim logic with no ports in a dotted folder
  A CI run in a clone under a mktemp folder (/tmp/tmp.XXXX) failed every accuracy sample with "mismatched
  XSPICE/co-simulator input counts: 10/0", while the trim rows of the same run passed. The accuracy command gave
  d_cosim the compiled trim logic by its absolute path, and Icarus's loader misread a path with a dot in a folder
  name, so the model came up with no ports. Deck benches were not affected, because signoff copies the model into
  the run folder under a dot-free name. The accuracy command now does the same (./trim_cosim), and fails when the
  logic netlist no longer names the model where it expects it.

Macro floorplan and straps
  layout/ldo_analog.tcl places the four drawn blocks (832 by 581 um). VIN, VOUT and VSS leave on the west
  edge beside the pass array, the ladder runs along the south edge so that its select lines and HALF are pins
  where they end, the comparator stands at the south edge east of the core with its three lines beside them,
  and the bias cell (turned so that its ports face the core) stands above it, next to the amplifier's NBIAS and
  VREF_SS. The analog inputs and FB enter on the east edge between the two, with FB beside INN so that
  ldo_top can join them with a short stub. Wiring between blocks is m3 up a column of risers east of the core
  and m2 across, with the supplies of the comparator and the bias cell taken from the core's VSS bus and VIN
  run on m4.

  Extraction gives capacitance only, so the straps are sized by hand, with 0.047 Ohm/sq for m3 and m4 and
  0.125 Ohm/sq for m2 (the kit's typical values). Each strap is a lead from the pin to the pass array, then a
  bar that the 200 pass units draw from evenly, which counts as a third of its end-to-end resistance:

  ====== ========================================== ============================================ ========
  strap  lead                                       bar, drawn from evenly                       total
  ====== ========================================== ============================================ ========
  VIN    m4, 20 um long, 8 um wide: 0.12 Ohm        m4 8 um and m3 10 um over 66 um: 0.06 Ohm    0.18 Ohm
  VOUT   m4, 20 um long, 11.5 um wide: 0.08 Ohm     m4 12 um and m3 10 um over 66 um: 0.05 Ohm   0.13 Ohm
  ====== ========================================== ============================================ ========

  At the 18 mA that the current limit allows they drop 3.2 and 2.3 mV, within the 9 mV that the headroom
  budget gives each. The VOUT drop is inside the loop, because the ladder senses at the pin. Its sense line
  (1 um of m2 for 93 um, then 1 um of m4 for 105 um) is about 17 Ohm, so the ladder's 10 uA moves its top by
  0.17 mV, and the comparator has a line of its own that carries no current. The ladder's bottom rises on its
  own 2.2 um of m3 into the VSS pin (0.2 Ohm).

Comparator input left open in the macro
  The first LVS of ldo_analog found the comparator's INN side of the pair on a net of its own. The band track
  that carries the VOUT sense line over the comparator had its via only at the comparator's end, not on its
  riser, because that one track was drawn with a bare m2 wire where the others use the riser helper. It now
  uses the helper too.

Chip-top marker in the macro's GDS
  Magic writes its LOWTAPDENSITY marker (81/14) over the top cell's box shrunk by 250 um, which for the 832 by
  581 um macro is a strip from (250, 250) to (582, 331) um. The marker is meant for a chip's top level, where it
  relaxes the latch-up rule on tap distance inside it. The macro does not depend on it: with the marker taken out
  of the GDS, signoff's DRC of the macro (KLayout deck and Magic's full rules) passed as well, on 2026-12-25 at
  commit b5a9585. An SoC that merges the GDS can drop the shape.

First bleed leg too weak
  The first leg was a regular pfet_01v8 of 40 um at L 0.5 um behind about 200 Ohm. At no load its gate was
  pinned 30 mV above VSS and it passed only 0.3 to 0.8 mA, so the pass sat at 0.3 to 1.1 mA instead of near
  2 mA (schematic, the five corners at 1.98 V). The kit's pfet_01v8 needs about 0.9 to 1 V of Vsg at these
  currents, as the pass diode shows (PG near 0.83 V at 2 mA, tt). The leg is now pfet_01v8_lvt, 240 um.

Bleed floor moved with temperature
  The replica's drain first sat on the control node, 0.7 to 1.2 V under VIN, while the pass sees 0.3 to 0.6 V.
  At L 0.35 um that extra Vsd raises the replica's current by DIBL, the more the colder, and the floor came out
  at 1.0 mA at -40 C and 1.9 mA at 125 C at every process corner. A cascode from a diode one Vsg under VOUT now
  holds the replica's drain near VOUT. Narrow replicas still drifted (W 1.5 um: 1.1 mA cold, 1.6 mA hot), so the
  replica is a fifth of a pass unit (W 4.5 um) against one whole bias unit, and the floor is 1.59 to 1.72 mA
  over the five corners at both temperatures (schematic operating points at 1.71 V, no load).

Bleed leg leaking at 2 mA
  With the lvt leg at L 0.35 um the control tops out about 0.15 V under VIN (the starved replica and its
  cascode in triode), which left the leg's gate only 0.17 V above its source. At ff, 125 C, 1.71 V it still
  carried 6 uA at 2 mA, and as a follower even that gives 0.13 mS at VOUT, which took 1.4 dB off the 10 kHz
  rejection at 2 mA (41.1 to 39.8 dB on the schematic). At L 0.5 um (W 240 um) the leak is gone and the figure
  is 40.9 dB, while the control still sits 0.25 V or more above VSS at ss, -40 C, no load.

Temperature-following tail against the resistor corners
  A PTAT current with a constant subtracted was the first plan for a current that is zero when cold and a few
  uA when hot. res_high_po moves by about 17% either way between the res corners (20.9 kOhm typical, 17.2 low
  and 24.6 high for l = 20 um at 27 C), which would move the zero point by tens of degrees. The cell now
  compares a PTAT voltage, a resistor ratio times n VT ln 8, with NBIAS, which falls with temperature, and a
  pair steers one bench unit into NTEMP when the PTAT voltage is the higher. The size of the current is the
  bench unit's and the crossing follows only the ratio.

Steering pair out of saturation at 1.71 V
  pfet_01v8 needs about 1.04 V of Vsg at these lengths, so the pair's tail node sat at 1.65 V and the cell
  gave 3.2 uA at 1.71 V against 4.6 uA at 1.98 V. The pair, its tail mirror and the PTAT mirror are lvt.

Start-up pull-up too weak when hot
  In a DC temperature sweep at ff the PTAT core dropped to zero above 100 C. The start-up pull-up XPS was a
  regular pfet on the lvt diode's gate with only 0.44 V of drive, so it was off. It is lvt now. Without the
  start-up path the core stays at zero at -40 C and creeps up on leakage at 125 C, and the start-up row fails
  at all 20 combinations, so the row guards it.

Temperature tail leaking when cold
  With the pair at W/L 4 it ran in moderate inversion and 0.36 uA still reached NTEMP at ff, -40 C. The pair is
  32/0.5 um a side, near weak inversion, and XSB takes the first 0.13 uA off NTEMP.

Too much tail current when hot
  With 5.4 uA added at 125 C the 2 mA margin at ff, 125 C, 1.98 V fell to 51.7 degrees, below the -40 C
  value, and with the crossing near 35 C the margin dipped to 52.4 degrees at 60 C, which no row sees. The
  crossing is now near 90 C with 2.5 units in the tail (2.9 to 4.1 uA at 125 C), and the least margin at 27,
  60 and 90 C at the five corners, 1.98 V, 2 mA is 55.4 degrees (schematic).

Start-up figure that passed a dead cell
  The first start-up figure, the PTAT voltage 5 us after EN over its settled value, read 1.0 for a cell that
  never started, since a settled value near zero divided by itself is still about 1. The figure is now 0 when
  the settled value is under 0.3 V, checked by running with the start-up path removed.

Load falling below the bleed's floor
  Above 2 mA the bleed's control rests near VIN, and its integrator (18 pF on one 2 uA unit) needs 10 to 20 us to
  come down to the leg's threshold. A fall from 10 mA to 0.1 mA with a 1 us edge therefore leaves the pass nearly
  off for that long: VOUT rose to 1.71 to 1.98 V and then dipped to 1.08 to 1.28 V before settling about 25 us
  after the edge (schematic, tt, ss_hot and ff_cold at their own supply and temperature). No ringing followed, as
  the bleed is in by the time the loop would need it. A faster control would need a slew path that knows the load
  has gone, which the fast-edge path is to give; for now the datasheet asks for slow falls out of the range.

Margin and noise aims with the temperature-following tail
  The temperature-following tail was sized against the 2 mA margin, so it moves neither aim much. In ``make
  test`` on commit e7e16b9 (extracted macro) the least 2 mA margin is 53.21 degrees (ff_cold, 125 C, 1.98 V;
  53.28 degrees at -40 C) and the worst noise 55.73 uV (ss_cold, 125 C, 1.71 V), both still under their aims of
  55 degrees and 50 uV. The noise bench now names the blocks on the extraction. At that combination the gate
  drive gives 43.1 uV (the diode XD 33.2 uV, 26.6 of it thermal, the sink 17.9, the limiter 16.4, the sink's
  enable switch 7.2), the amplifier 24.9 (the pair 18.8, the PMOS diodes and copies 11.3, the NMOS mirror 11.0),
  the ladder 21.6 with its select switch 5.5, the bias cell 12.5 (the NBIAS diode 10.0), the pass 2.4 and the
  bleed 0.05 uV, since it is off at 10 mA. The diode's thermal term is the 200:1 mirror's own cost.

Load and line rows, three attempts
  The project's rows for load steps with 10 us edges (100 mV each way), the line step (14 mV), the rejection at
  100 kHz at 2 mA (30 dB) and the least rejection from 100 Hz to 10 MHz (12 dB) are missed after three attempts.
  All of them are set by the loop's bandwidth at 2 mA: below the crossover the output impedance is inductive and
  near it peaks at 378 to 519 Ohm, and the line step and the rejection follow the pass's gds into that peak. The
  first attempt is the macro as it was (extracted, commit 9ed7213), the second adds the temperature-following tail
  and the bleed (extracted, ``make test`` of commit e7e16b9), and the third adds one more bias unit (2 uA) to the
  fixed tail at every temperature (schematic, on top of the second):

  ========= ================= ================= ================= ===========================
  Corner    dip / rise 10 us, dip / rise 10 us, dip / rise 10 us, line step, mV
            mV, first         mV, second        mV, third         first / second / third
  ========= ================= ================= ================= ===========================
  tt        154.6 / 136.9     154.3 / 136.6     99.0 / 106.3      27.8 / 27.7 / 18.2
  ss_cold   112.8 / 98.6      112.6 / 98.4      70.3 / 73.1       22.5 / 22.6 / 14.3
  ss_hot    238.9 / 182.7     153.6 / 150.7     113.3 / 125.9     37.0 / 24.6 / 17.7
  ff_cold   98.1 / 87.7       97.9 / 87.5       62.8 / 64.8       22.2 / 22.3 / 14.1
  ff_hot    214.8 / 191.6     121.9 / 130.0     92.5 / 107.0      37.2 / 22.8 / 17.0
  ========= ================= ================= ================= ===========================

  The least rejection was 6.65, 6.62 and 7.81 dB at 2 mA and 7.82, 7.79 and 9.51 dB at 10 mA, each at ff_cold,
  -40 C, 1.71 V, and the rejection at 100 kHz and 2 mA 20.33, 24.97 and 28.21 dB, each at ss_hot, 125 C, 1.71 V.
  The worst of each corner's four combinations is below, first / second / third attempt. The first was rerun
  on the extracted macro of 9ed7213 with today's psrr bench, the third on the schematic.

  ========= ========================== ========================== ==========================
  Corner    rejection 100 kHz, 2 mA    least rejection, 2 mA      least rejection, 10 mA
  ========= ========================== ========================== ==========================
  tt        21.32 / 26.92 / 30.14      7.70 / 7.67 / 9.06         8.60 / 8.57 / 10.29
  ss_cold   22.14 / 27.37 / 30.82      6.79 / 6.76 / 7.93         8.13 / 8.11 / 9.65
  ss_hot    20.33 / 24.97 / 28.21      8.61 / 8.59 / 10.16        9.17 / 9.14 / 10.91
  ff_cold   22.32 / 28.75 / 31.90      6.65 / 6.62 / 7.81         7.82 / 7.79 / 9.51
  ff_hot    20.46 / 26.13 / 29.10      8.52 / 8.50 / 10.03        8.63 / 8.60 / 10.72
  ========= ========================== ========================== ==========================

  The second attempt keeps every locked row; it is the design. The third brings the rows closest but takes the
  locked 2 mA margin to 49.83 degrees at ff_cold, -40 C, 1.98 V, so it is not kept: more bandwidth at 2 mA costs
  margin at the cold fast corner, where the output pole (about 0.65 MHz) already sits under the crossover. The rows
  stand in signoff/pending with the second attempt's figures. The fast-edge path, a second loop into PG that is
  planned for 1 us edges, is the next lever on the same output impedance.

Bench times over the budget
  The first ``make test`` with the bleed, the temperature-following tail and the new step, line and light-load
  rows summed 10941 s of bench time, 182 CPU-minutes against 150. About a third of the rise was the machine (the
  unchanged trim bench ran 61 s alone against 44 s in an earlier CI run under full load), a little the larger
  circuit (13% on the trim bench on one machine), and the rest the new runs. The loop bench now takes 20 points a
  decade, the ripple window 1.2 us, the start-up record 200 us and the bleed step 65 us, each checked to move no
  figure by more than 0.5%, and the accuracy command runs both sweeps in one ngspice run. The CI run of commit
  8f0677a summed 8260 s, 138 CPU-minutes.
