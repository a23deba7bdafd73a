Real-number model
=================

model/ldo_model.sv is a SystemVerilog model of the regulator for Icarus (``iverilog -g2012``). It lets the
trim logic run a whole search against a regulator in seconds, and it gives the supply rejection from the
same loop that the transistors have. It is a small state space integrated with a fixed step (1 ns by default,
the module parameter ``STEP_NS``), written so that each line reads as one of the equations below.

Ports
-----

=========== ====== ==============================================================================
Port        Type   Meaning
=========== ====== ==============================================================================
vin         real   input supply (V)
vref        real   bench reference, 1.00 V
vtarget     real   the tester's trim target on the comparator (V)
iload       real   load current at 1.40 V; the load is a resistor R = 1.4 / iload with 50 pF
en          logic  enable; with en low VOUT falls toward 0 through the load
sel[31:0]   logic  one-hot tap select from ldo_trim_ctrl; FB keeps its tap while no line or several are high
half        logic  half-step trial tap
cmp_en      logic  comparator enable; the output is cleared while it is low
cmp_clk     logic  comparator strobe, decides on its rising edge
vout        real   output (V)
cmp_out     logic  high when VOUT is below VTARGET, held between strobes, low while cmp_en is low
=========== ====== ==============================================================================

A testbench may set the real variable ``cmp_offset_v`` (default 0) to add an input-referred offset to the
comparator. At a strobe, ``cmp_out`` is set when ``vtarget - vout > cmp_trip_v + cmp_offset_v``.
The function ``static_vout(code, half_step)`` returns the settled output at that code and the present vin,
iload and vref, so that a bench can predict the result of a search.

Equations
---------

Small-signal values are those of the operating point at 2 and 10 mA, interpolated linearly in iload between
them and held beyond. Voltages marked 0 are the extraction's operating point (VIN0 is the corner's supply).

Supply filter. The follower's gate g follows VIN through the RC pole, and VFILT moves by a floor fraction of
VIN at once (the native's drain and overlap coupling) plus the filtered part::

    dg/dt        = 2 pi f_filter (VIN - g)
    dVFILT       = floor (VIN - VIN0) + (gain - floor) (g - VIN0)

Reference. VREF_SS follows vref with the 15 us soft-start constant while enabled and is discharged in 2 us
while disabled. These two constants and the 15 mA current limit are the design's values, not extracted. VFILT's
step also reaches VREF_SS through the input pair's Cgd (the pair's drain follows VFILT), a high-pass at the
soft-start constant whose high-frequency ratio k_ref is extracted::

    dVREF_SS/dt  = (vref - VREF_SS) / tau_ss + k_ref dVFILT/dt

Ladder. FB is the tap ratio of the selected code and half step times VOUT, plus the coupling of VIN into FB
through the switches' junctions and the select lines, a high-pass with low-frequency slope tau::

    FB           = beta(code, half) VOUT + tau w_k (VIN - h),      dh/dt = w_k (VIN - h)

Error amplifier. Its output current i_EA charges C_EA (the array's node, cz) through the zero resistor Rz,
and ro sits across both from EA_OUT::

    i_EA         = gm (VREF_SS - FB - offset) - (EA - EA0)/ro + gm_vfilt dVFILT + gm_vin (VIN - VIN0)
    EA           = cz + Rz i_EA,      C_EA dcz/dt = i_EA

The model solves these two lines for i_EA at every step, so EA_OUT has no state of its own. Above the zero
(1.6 MHz at tt) EA_OUT's impedance is Rz rather than 1/(2 pi f C_EA), which keeps some loop gain up to 10 MHz.
EA_OUT's own capacitance (about 0.5 pF, mostly the sink's gate) is left out. With Rz it makes a pole near
550 MHz, which would need a step below 0.6 ns, and the logic bench steps at 10 ns.

Gate drive and pass device. The pass current follows the drive behind the PG pole. Below that pole the
diode holds the pass device's Vsg, so VIN reaches the output only through the pass gds and the sink's gds
mirrored (gd_vin), and VOUT through the pass gds. Above it PG follows VIN (through the pass and diode Cgs) and
VOUT (through the pass Cgd) by capacitive division alone. The share of VIN that PG misses is a Vsg on the pass
device, and the share of VOUT that PG follows takes Vsg away. p and q are the VIN and VOUT that PG has settled
to::

    dIp/dt       = 2 pi f_PG (VOUT0/R + gd (EA - EA0) - Ip)
    dp/dt        = 2 pi f_PG (VIN - p),      dq/dt = 2 pi f_PG (VOUT - q)
    Iout         = Ip + gd_vin (VIN - VIN0) + g_PG,vin (VIN - p)
                   - gds (VOUT - VOUT0) - g_PG,vout (VOUT - q),      clipped to 0 .. 15 mA

g_PG,vin is what the response to VIN gains above the pole: the share of VIN that PG misses times the pass gm,
less the sink's mirrored gds, which the pole removes. g_PG,vout is about 4 to 5% of the pass gm. Below the pole
the q path is a capacitance of g_PG,vout / (2 pi f_PG) on VOUT, 60 to 70 pF at tt, because the current that
VOUT drives through the pass Cgd into PG is taken by the diode and mirrored 200 times.

Output node. VIN also reaches VOUT directly through C_vin,out, the pass drain's junction to its n-well plus the
pass Cgd with PG following VIN::

    (Cout + 50 pF) dVOUT/dt = Iout - VOUT/R + C_vin,out dVIN/dt

Cout is the output capacitance once PG has let go, and it includes C_vin,out. In the model the last term is the
charge C_vin,out (VIN - VIN one step back), so it adds no state.

The offset is the input difference that holds EA at EA0 with the loop closed at the extraction point, so it
carries the amplifier's systematic offset and the finite-gain part of the load regulation. ``static_vout``
solves the two DC balances (amplifier and output node) at once.

The model starts settled at code and load when en is high at time 0, and from zero otherwise. A code step
settles to within 10 uV in about 1.3 us (code 16 to 24 at 5 mA, tt), well inside the trim's 16 us window. The
step stays stable at the logic bench's 10 ns, where the fastest state (the PG pole at 10 mA, 11.7 MHz at tt)
takes 0.73 of the forward-Euler limit of 2. The 10 kHz rejection moves by less than 0.1 dB from 1 ns to 10 ns.

Parameters
----------

The parameter file is named by ``+ldo_params=FILE``: one ``name value`` pair a line in SI units, ``#`` starts
a comment. No plusarg, an unreadable file, a missing or unknown name, or a garbled line stops the simulation
with ``$fatal``. model/params_tt.txt is the typical corner's file, written by ``make model-params``, which runs
the model bench at tt and copies its parameter file.

tools/model_bench.py extracts every value at one corner, from the corner's own header, with each block
extracted from its own layout (capacitance only), as signoff supplies them. Its block decks are in
benches/model/:

core_open.sp
    The bias cell, ldo_core and the ladder at code 16, with the clock-tree load. The probes reach EA_OUT and
    VFILT inside ldo_core, so a drawn core is measured with its extracted wiring. The loop is closed at DC through a 1 MH inductor from FB to INN, so each block
    sits at its own operating point with its next stage and its real source impedances (the 0.5 Ohm supply,
    the replica current on NTRACK at that load). EA_OUT and VOUT are held at AC ground through 1 F, each with a
    probe source. An AC source on VIN, INN, EA_OUT or VOUT then measures one port at a time, from 100 Hz to
    200 MHz. The low-frequency values are read at 10 kHz: the filter response, the amplifier's gm, output
    admittance (ro and C_EA) and supply currents, the drive's transconductance and its PG pole (3 dB point),
    the output node's admittance (gds and Cout). k_ref is VREF_SS/VFILT at 10 kHz divided by the soft-start
    high-pass there. The amplifier's answer to VREF_SS (gm times VREF_SS) is taken out of its supply current,
    and the rest is split into a VFILT and a VIN part from the two phasors at 10 kHz.

    Rz is the real part of 1/(Y - 1/ro) at 10 MHz, where Y is EA_OUT's admittance and C_EA is nearly a short.
    It is taken at 2 mA, because at 10 mA the load-following tail returns part of EA_OUT's swing through the
    replica, which reads 561 Ohm at tt. Rz's own loss at 10 kHz (about a tenth of 1/ro at 2 mA) is taken out
    of 1/ro. The paths above the PG pole are fitted at 100 MHz, well above the pole, as
    Y = Y(10 kHz) + g jx/(1 + jx) + j 2 pi f C with x = f/f_PG, through that one complex point. On the
    supply's feed-through this gives g_PG,vin and C_vin,out. On the output admittance only g is kept
    (g_PG,vout), and Cout is read at 100 kHz with the g term taken out.
ladder.sp
    FB/VOUT of every code and half step (64 operating points), and a second ladder at code 16 with its select
    lines pulled to VIN through the logic's 2 kOhm and FB loaded by the amplifier's input capacitance (from
    core_open.sp) for VIN's coupling into FB.
comparator.sp
    VTARGET ramps through VOUT in 80 us while CLK strobes at 1 MHz, first over 128 mV and then over 4.8 mV
    about the first run's level. The decision level is the midpoint of INP - INN at the strobe that first sets
    OUT and at the strobe before it. The wide first run lets a comparator with a large systematic offset be
    measured rather than fail the bench (the planted fault of the comparator's load gives -19.8 mV).

Extracted values at tt (1.80 V, 27 C), from ``make model-params`` (the bench ``model`` at tt, every block from
its own extraction) run on 2026-12-25 on the circuit and layout of commit b5a9585. model/params_tt.txt holds the
same file:

=========================== ================ ================ =============================================
Parameter                   2 mA             10 mA            Note
=========================== ================ ================ =============================================
filter pole                 8.55 kHz                          fitted at 10 kHz with the floor
filter DC gain / floor      0.890 / 0.096
amplifier gm                64.6 uS          697 uS           the tail follows the load
amplifier ro                1.95 MOhm        192 kOhm         includes the tail's return through NTRACK
C_EA                        175 pF           180 pF           with the sink's gate
zero resistor Rz            635 Ohm                           read at 2 mA (644 Ohm at 10 mA)
amplifier VFILT gm          4.9 nS           -157 nS          the OTA's residue, against 0.6 and 5.8 uS of the 5T form
amplifier VIN gm            1.3 nS           -109 nS
VREF_SS coupling k_ref      2.02e-4                           VFILT into VREF_SS through the pair's Cgd
input offset                0.75 mV          1.53 mV          VREF - INN with the loop closed
EA_OUT                      0.705 V          0.980 V
drive gm (EA_OUT to Iout)   21.0 mS          29.3 mS
drive VIN gm                0.683 mS         3.22 mS          pass gds and the sink's gds mirrored
PG pole                     3.38 MHz         11.0 MHz
PG tracking of VIN          2.14 mS          6.09 mS          g_PG,vin, above the PG pole
PG pull from VOUT           2.14 mS          6.10 mS          g_PG,vout, above the PG pole
pass gds (VOUT)             0.585 mS         2.49 mS
VOUT at code 16             1.3964 V         1.3953 V
Cout                        321 pF                            without the 50 pF load, with PG let go
C_vin,out                   2.58 pF                           VIN to VOUT directly
ladder coupling tau         44.4 ns                           slope of FB/VIN at low frequency
ladder coupling pole        205 kHz
ladder step at code 16      2.58 mV
comparator decision level   0.028 mV                          no mismatch at the corner
=========================== ================ ================ =============================================

The block values come from inside the extracted blocks, so the drawn wiring's capacitance is in them. PG's
tracking and pull above its pole are 1.3 to 1.6 times the values that the schematic blocks gave on the earlier
core (1.38 and 1.59 mS at 2 mA), and Cout is 15 pF larger with the extracted array. The drawn ladder couples VIN
into FB with a 23% longer time constant than its schematic did (36.1 ns), through the wiring between its tap
gates and the string.

The sign-off bench
------------------

The bench ``model`` runs the extraction, writes the parameter file in its run folder, runs the model in Icarus
with a 10 mV sine at 10 kHz on VIN (two periods to settle, then four whole periods, 200 samples a period, read
at the fundamental), and simulates the whole regulator on transistors (design/ldo_analog.spice with the forced
code 16, benches/model/psrr_reference.sp). It prints ``psrr_10k_error_db``, the worse of the two loads, with
both sides' values and the parameters. A parameter that can't be extracted, or a failed simulation, fails the
run. It takes about 60 s a corner.

The same bench at the five corners in the CI run of commit 9c16f66 (every block from its own extraction, against
the extracted macro):

========= ================== ======================= ================== ======================= ===========
Corner    model 2 mA (dB)    transistors 2 mA (dB)   model 10 mA (dB)   transistors 10 mA (dB)  error (dB)
========= ================== ======================= ================== ======================= ===========
tt        48.31              48.51                   56.80              56.01                   0.79
ss_cold   49.74              49.96                   54.30              54.18                   0.22
ss_hot    41.00              41.11                   53.17              53.58                   0.42
ff_cold   56.40              56.82                   54.17              53.66                   0.51
ff_hot    46.02              46.22                   54.25              53.51                   0.75
========= ================== ======================= ================== ======================= ===========

The error is largest at 10 mA, where the amplifier's own VFILT path, its coupling into VREF_SS and the
feed-through are all small and of similar size, so the sum depends on their phases. At 2 mA the rejection at
10 kHz is set by the loop gain and the feed-through, and the model holds within 0.3 dB. With the 5T amplifier
of the earlier core the amplifier's VFILT path dominated at 10 mA, and the model needed the filter's floor, the
split of the amplifier's supply current and the ladder's coupling to get that sum right (a first version with a
single-pole filter and without the coupling read 2.1 dB high at 10 mA).

Records
-------

``make model-records`` runs the bench ``model_records`` (tools/model_records.py, configured in
records/records.toml) at tt. It extracts the parameters as above, runs the model in Icarus at each frequency with a
step small enough for it (5 ns at 100 Hz down to 8 ps at 125 MHz, 1000 steps a period or more), and runs
benches/model/psrr_reference.sp once for the transistors. It then sweeps the model over every code and half step
at 1.80 V and 5 mA, 20 us a code, and simulates the transistors at codes 0, 8, 16, 24 and 31 with half low
(benches/model/codes_reference.sp). These records are outside CI because they take about 6 min.

The run below is ``make model-records`` at tt, run on 2026-12-26 on the circuit and layout of commit e7e16b9
(the whole macro drawn, with the bleed and the temperature-following tail, the core, bias cell, ladder and
comparator each extracted). Differences are model minus transistors, and none is beyond 1.4 dB.

Supply rejection (dB)
~~~~~~~~~~~~~~~~~~~~~

========= ========== ================ ========== =========== ================= ==========
Frequency model 2 mA transistors 2 mA difference model 10 mA transistors 10 mA difference
========= ========== ================ ========== =========== ================= ==========
100 Hz    66.30      66.26            +0.04      63.78       64.82             -1.05
1 kHz     64.03      64.04            -0.01      63.62       64.58             -0.97
10 kHz    48.29      48.48            -0.18      56.80       56.07             +0.72
100 kHz   26.04      26.46            -0.42      36.70       36.47             +0.22
1 MHz     9.56       8.68             +0.89      17.25       18.60             -1.34
10 MHz    18.84      19.12            -0.29      12.08       10.77             +1.31
100 MHz   36.92      36.96            -0.04      27.71       27.72             -0.01
125 MHz   38.30      38.32            -0.02      29.56       29.54             +0.02
========= ========== ================ ========== =========== ================= ==========

Up to 100 kHz the model holds within 1.1 dB, and from 10 MHz up within 1.4 dB. The largest difference, 1.3 dB at
1 MHz and 10 mA, and 0.9 dB at 1 MHz and 2 mA, lie near the crossover (0.43 to 0.57 MHz at 2 mA and 1.1 to 4.0 MHz at
10 mA at tt over -40 to 125 C), where the model has neither the ladder's feed-forward lead on FB nor the amplifier's mirror poles.
Below 10 kHz at 10 mA the model reads about 1.1 dB less rejection, because the amplifier's own VFILT and VIN
terms are small residues of a cancellation and are fitted at 10 kHz only.

Two changes brought this record in. The model bench had taken its block values from the schematic blocks while
the transistors simulated the extracted core, so the drawn wiring was missing, and the model read 1.2 to 2.4 dB
too much rejection from 1 MHz up (design review R15); the block deck now probes inside ldo_core. With the
current-mirror amplifier VFILT also reaches VREF_SS through the pair's Cgd, and a fit of that term into the
amplifier's real supply terms at 10 kHz made the model read 2.4 to 3.1 dB too little rejection at 100 Hz and
1 kHz; the model now carries it as k_ref. At 125 MHz and 10 mA the model gives 29.6 dB against 29.6 dB on
transistors; the ripple row itself is judged on transistors only.

Output over the codes
~~~~~~~~~~~~~~~~~~~~~

Every code settled to its ``static_vout`` within 0.05 mV in 20 us.

==== =================== ==================== ========================= ===============
Code model, half low (V) model, half high (V) transistors, half low (V) difference (mV)
==== =================== ==================== ========================= ===============
0    1.3560              1.3548               1.3563                    -0.30
1    1.3584              1.3572
2    1.3609              1.3597
3    1.3633              1.3621
4    1.3658              1.3646
5    1.3683              1.3670
6    1.3707              1.3695
7    1.3732              1.3720
8    1.3757              1.3745               1.3760                    -0.31
9    1.3782              1.3770
10   1.3807              1.3795
11   1.3833              1.3820
12   1.3858              1.3845
13   1.3883              1.3871
14   1.3909              1.3896
15   1.3934              1.3922
16   1.3960              1.3947               1.3963                    -0.32
17   1.3986              1.3973
18   1.4012              1.3999
19   1.4038              1.4025
20   1.4064              1.4051
21   1.4090              1.4077
22   1.4116              1.4103
23   1.4143              1.4129
24   1.4169              1.4156               1.4172                    -0.33
25   1.4196              1.4182
26   1.4222              1.4209
27   1.4249              1.4236
28   1.4276              1.4263
29   1.4303              1.4289
30   1.4330              1.4316
31   1.4357              1.4344               1.4361                    -0.33
==== =================== ==================== ========================= ===============

The model reads 0.30 to 0.33 mV low at every code, where the earlier core's model read 1.7 to 2.1 mV high. The
difference comes from interpolating the load regulation linearly between 2 and 10 mA, and with the current-mirror
amplifier the offset at 5 mA lies closer to that line. The mean step over codes 0 to 31 is
2.571 mV in the model and 2.572 mV on transistors. The half step was not simulated on transistors here.
