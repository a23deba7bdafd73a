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

Reference. VREF_SS follows vref with the 15 us soft-start constant while enabled and is discharged in 1 us
while disabled. These two constants and the 15 mA current limit are the design's values, not extracted.

Ladder. FB is the tap ratio of the selected code and half step times VOUT, plus the coupling of VIN into FB
through the switches' junctions and the select lines, a high-pass with low-frequency slope tau::

    FB           = beta(code, half) VOUT + tau w_k (VIN - h),      dh/dt = w_k (VIN - h)

Error amplifier. Its output current charges C_EA::

    C_EA dEA/dt  = gm (VREF_SS - FB - offset) - (EA - EA0)/ro + gm_vfilt dVFILT + gm_vin (VIN - VIN0)

Gate drive and pass device. The pass current follows the drive behind the PG pole; VIN reaches the output
through the pass device's and sink's output conductance, and VOUT through the pass gds::

    dIp/dt       = 2 pi f_PG (VOUT0/R + gd (EA - EA0) - Ip)
    Iout         = Ip + gd_vin (VIN - VIN0) - gds (VOUT - VOUT0),   clipped to 0 .. 15 mA

Output node::

    (Cout + 50 pF) dVOUT/dt = Iout - VOUT/R

The offset is the input difference that holds EA at EA0 with the loop closed at the extraction point, so it
carries the amplifier's systematic offset and the finite-gain part of the load regulation. ``static_vout``
solves the two DC balances (amplifier and output node) at once.

The model starts settled at code and load when en is high at time 0, and from zero otherwise. A code step
settles in about 1.5 us (code 16 to 24 at 5 mA, tt), well inside the trim's 16 us window.

Parameters
----------

The parameter file is named by ``+ldo_params=FILE``: one ``name value`` pair a line in SI units, ``#`` starts
a comment. No plusarg, an unreadable file, a missing or unknown name, or a garbled line stops the simulation
with ``$fatal``. model/params_tt.txt is the typical corner's file, written by ``make model-params``, which runs
the model bench at tt and copies its parameter file.

tools/model_bench.py extracts every value at one corner, from the corner's own header, with the blocks as
schematics and ldo_core extracted (capacitance only), as signoff supplies them. Its block decks are in
benches/model/:

core_open.sp
    The bias cell, supply filter, amplifier, gate drive, pass device, output capacitor and ladder at code 16,
    with the clock-tree load. The loop is closed at DC through a 1 MH inductor from FB to INN, so each block
    sits at its own operating point with its next stage and its real source impedances (the 0.5 Ohm supply,
    the replica current on NTRACK at that load). EA_OUT and VOUT are held at AC ground through 1 F, each with a
    probe source. An AC source on VIN, INN, EA_OUT or VOUT then measures one port at a time, and every value is
    read at 10 kHz: the filter response, the amplifier's gm, output admittance (ro and C_EA) and supply currents,
    the drive's transconductance and its PG pole (3 dB point), the output node's admittance (gds and Cout).
    The amplifier's supply current is split into a VFILT and a VIN part from the two phasors at 10 kHz.
ladder.sp
    FB/VOUT of every code and half step (64 operating points), and a second ladder at code 16 with its select
    lines pulled to VIN through the logic's 2 kOhm and FB loaded by the amplifier's input capacitance (from
    core_open.sp) for VIN's coupling into FB.
comparator.sp
    VTARGET ramps through VOUT in 80 us while CLK strobes at 1 MHz, first over 128 mV and then over 4.8 mV
    about the first run's level. The decision level is the midpoint of INP - INN at the strobe that first sets
    OUT and at the strobe before it. The wide first run lets a comparator with a large systematic offset be
    measured rather than fail the bench (the planted fault of the comparator's load gives -19.8 mV).

Extracted values at tt (1.80 V, 27 C), from the bench ``model`` in the CI run of commit c2d0667 (``signoff run``
on a clean clone), schematic blocks plus the extracted ldo_core. model/params_tt.txt holds the same file:

=========================== ================ ================ =============================================
Parameter                   2 mA             10 mA            Note
=========================== ================ ================ =============================================
filter pole                 8.93 kHz                          fitted at 10 kHz with the floor
filter DC gain / floor      0.891 / 0.100
amplifier gm                51.2 uS          694 uS           the tail follows the load
amplifier ro                1.58 MOhm        115 kOhm         includes the tail's return through NTRACK
C_EA                        168 pF           180 pF           with the sink's gate
amplifier VFILT gm          0.493 uS         5.63 uS
amplifier VIN gm            17.6 nS          -124 nS
input offset                -5.56 mV         0.51 mV          VREF - INN with the loop closed
EA_OUT                      0.700 V          0.969 V
drive gm (EA_OUT to Iout)   21.5 mS          29.5 mS
drive VIN gm                0.692 mS         3.24 mS          pass gds and the sink's gds mirrored
PG pole                     3.64 MHz         11.7 MHz
pass gds (VOUT)             0.593 mS         2.49 mS
pass gm (reference only)    31.8 mS          111 mS           device operating point, not used
VOUT at code 16             1.4052 V         1.3968 V
Cout                        367 pF                            without the 50 pF load
ladder coupling tau / pole  36.1 ns / 218 kHz
ladder step at code 16      2.58 mV
comparator decision level   0.028 mV                          no mismatch at the corner
=========================== ================ ================ =============================================

The sign-off bench
------------------

The bench ``model`` runs the extraction, writes the parameter file in its run folder, runs the model in Icarus
with a 10 mV sine at 10 kHz on VIN (two periods to settle, then four whole periods, 200 samples a period, read
at the fundamental), and simulates the whole regulator on transistors (design/ldo_analog.spice with the forced
code 16, benches/model/psrr_reference.sp). It prints ``psrr_10k_error_db``, the worse of the two loads, with
both sides' values and the parameters. A parameter that can't be extracted, or a failed simulation, fails the
run. It takes about 65 s a corner.

The same CI run at the three corners, schematic blocks and the extracted ldo_core:

========= ================== ======================= ================== ======================= ===========
Corner    model 2 mA (dB)    transistors 2 mA (dB)   model 10 mA (dB)   transistors 10 mA (dB)  error (dB)
========= ================== ======================= ================== ======================= ===========
tt        43.12              43.07                   41.58              41.74                   0.16
ss_cold   44.82              44.82                   40.58              40.76                   0.18
ff_hot    39.46              39.12                   41.65              41.79                   0.34
========= ================== ======================= ================== ======================= ===========

At 10 mA the amplifier's VFILT path is larger than the feed-through (about 7 dB at tt) and lags it by about
95 degrees, so the sum depends on both paths' phase. The model needs the filter's floor, the split of the amplifier's supply
current and the ladder's coupling to get that sum right: a first version with a single-pole filter and without
the coupling read 2.1 dB high at 10 mA.

Records
-------

``make model-records`` runs the bench ``model_records`` (tools/model_records.py, configured in
records/records.toml) at tt. It extracts the parameters as above, runs the model in Icarus at each frequency with a
step small enough for it (5 ns at 100 Hz down to 10 ps at 100 MHz), and runs benches/model/psrr_reference.sp
once for the transistors. It then sweeps the model over every code and half step at 1.80 V and 5 mA, 20 us a
code, and simulates the transistors at codes 0, 8, 16, 24 and 31 with half low (benches/model/codes_reference.sp).
These records are outside CI because they take about 5 min.

The run below was made at tt on the working tree of commit 892d9e5 with the model files added, schematic
blocks plus the extracted ldo_core, and ``make model-records`` on the tree of commit c2d0667 gave the same rejection
figures. Differences are model minus transistors; those beyond 3 dB are in bold.

Supply rejection (dB)
~~~~~~~~~~~~~~~~~~~~~

========= ========== ================ ========== =========== ================= ==========
Frequency model 2 mA transistors 2 mA difference model 10 mA transistors 10 mA difference
========= ========== ================ ========== =========== ================= ==========
100 Hz    37.71      37.80            -0.09      38.63       38.93             -0.30
1 kHz     37.79      37.88            -0.09      38.68       38.98             -0.30
10 kHz    43.12      43.07            +0.05      41.58       41.74             -0.16
100 kHz   23.50      22.77            +0.73      40.48       40.95             -0.47
1 MHz     11.63      8.74             +2.89      12.39       12.42             -0.03
10 MHz    31.55      19.19            **+12.36** 18.28       12.35             **+5.93**
100 MHz   51.55      36.99            **+14.56** 38.14       27.78             **+10.36**
========= ========== ================ ========== =========== ================= ==========

The model holds within 0.8 dB from 100 Hz to 100 kHz at both loads and at 1 MHz and 10 mA. It misses at 1 MHz
and 2 mA (2.9 dB) and by 6 to 15 dB at 10 and 100 MHz, where it reads too much rejection. Above the crossover
the output is set by paths the model leaves out: PG's capacitive tracking of VIN (Cgs against Cgd and the
sink's drain), the ladder coupling beyond its single pole, and the pass device's Cgd to VOUT. The model is
meant for the trim and for rejection at and below 100 kHz. The 125 MHz ripple row is judged on transistors
only.

Output over the codes
~~~~~~~~~~~~~~~~~~~~~

Every code settled to its ``static_vout`` within 0.1 mV in 20 us.

==== =================== ==================== ========================= ===============
Code model, half low (V) model, half high (V) transistors, half low (V) difference (mV)
==== =================== ==================== ========================= ===============
0    1.3619              1.3607               1.3600                    +1.87
1    1.3643              1.3631
2    1.3668              1.3656
3    1.3692              1.3680
4    1.3717              1.3705
5    1.3742              1.3729
6    1.3767              1.3754
7    1.3792              1.3779
8    1.3817              1.3804               1.3797                    +1.97
9    1.3842              1.3829
10   1.3867              1.3855
11   1.3892              1.3880
12   1.3918              1.3905
13   1.3943              1.3931
14   1.3969              1.3956
15   1.3995              1.3982
16   1.4021              1.4008               1.4000                    +2.07
17   1.4046              1.4033
18   1.4072              1.4059
19   1.4099              1.4085
20   1.4125              1.4112
21   1.4151              1.4138
22   1.4177              1.4164
23   1.4204              1.4191
24   1.4230              1.4217               1.4209                    +2.18
25   1.4257              1.4244
26   1.4284              1.4270
27   1.4311              1.4297
28   1.4338              1.4324
29   1.4365              1.4351
30   1.4392              1.4378
31   1.4419              1.4406               1.4396                    +2.28
==== =================== ==================== ========================= ===============

The model reads 1.9 to 2.3 mV high at every code. The extraction itself agrees with the whole regulator at
its two loads (code 16: 1.4052 V and 1.3968 V in the extraction deck, 1.4051 V and 1.3967 V on transistors), so
the difference comes from interpolating the load regulation linearly between 2 and 10 mA. The load-following
tail only grows above about 2 mA, so the output at 5 mA is not on the straight line between the two loads.
An extraction point at 5 mA would remove it; it has not been added. The mean step over codes 0 to 31 is
2.582 mV in the model and 2.568 mV on transistors. The half step was not simulated on transistors here.
