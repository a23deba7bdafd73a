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

tools/model_bench.py extracts every value at one corner, from the corner's own header, with the blocks as
schematics and ldo_core extracted (capacitance only), as signoff supplies them. Its block decks are in
benches/model/:

core_open.sp
    The bias cell, supply filter, amplifier, gate drive, pass device, output capacitor and ladder at code 16,
    with the clock-tree load. The loop is closed at DC through a 1 MH inductor from FB to INN, so each block
    sits at its own operating point with its next stage and its real source impedances (the 0.5 Ohm supply,
    the replica current on NTRACK at that load). EA_OUT and VOUT are held at AC ground through 1 F, each with a
    probe source. An AC source on VIN, INN, EA_OUT or VOUT then measures one port at a time, from 100 Hz to
    200 MHz. The low-frequency values are read at 10 kHz: the filter response, the amplifier's gm, output
    admittance (ro and C_EA) and supply currents, the drive's transconductance and its PG pole (3 dB point),
    the output node's admittance (gds and Cout). The amplifier's supply current is split into a VFILT and a VIN
    part from the two phasors at 10 kHz.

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

Extracted values at tt (1.80 V, 27 C), from the bench ``model`` with schematic blocks, run in a working copy on
2026-12-25 (``signoff sim signoff/ldo.toml model --schematic``), with the zero resistor behind C_EA and eight
filter bars. ldo_core was not drawn with these changes yet, so it is its schematic here as well, and these
figures will be made again on the extracted core. model/params_tt.txt holds the same file:

=========================== ================ ================ =============================================
Parameter                   2 mA             10 mA            Note
=========================== ================ ================ =============================================
filter pole                 4.47 kHz                          fitted at 10 kHz with the floor
filter DC gain / floor      0.891 / 0.100
amplifier gm                51.2 uS          694 uS           the tail follows the load
amplifier ro                1.58 MOhm        116 kOhm         includes the tail's return through NTRACK
C_EA                        168 pF           180 pF           with the sink's gate
zero resistor Rz            579 Ohm                           read at 2 mA (561 Ohm at 10 mA)
amplifier VFILT gm          0.501 uS         5.74 uS
amplifier VIN gm            8.6 nS           -171 nS
input offset                -5.56 mV         0.51 mV          VREF - INN with the loop closed
EA_OUT                      0.700 V          0.969 V
drive gm (EA_OUT to Iout)   21.5 mS          29.5 mS
drive VIN gm                0.692 mS         3.24 mS          pass gds and the sink's gds mirrored
PG pole                     3.65 MHz         11.7 MHz
PG tracking of VIN          1.38 mS          3.69 mS          g_PG,vin, above the PG pole
PG pull from VOUT           1.59 mS          4.43 mS          g_PG,vout, above the PG pole
pass gds (VOUT)             0.593 mS         2.49 mS
pass gm (reference only)    31.8 mS          111 mS           device operating point, not used
VOUT at code 16             1.4052 V         1.3968 V
Cout                        306 pF                            without the 50 pF load, with PG let go
C_vin,out                   2.57 pF                           VIN to VOUT directly
ladder coupling tau         36.1 ns                           slope of FB/VIN at low frequency
ladder coupling pole        218 kHz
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
run. It takes about 60 s a corner.

The same working-copy run at the five corners, every block as its schematic
(``signoff sim signoff/ldo.toml model --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``):

========= ================== ======================= ================== ======================= ===========
Corner    model 2 mA (dB)    transistors 2 mA (dB)   model 10 mA (dB)   transistors 10 mA (dB)  error (dB)
========= ================== ======================= ================== ======================= ===========
tt        47.29              46.96                   44.81              44.76                   0.33
ss_cold   45.94              45.74                   41.50              41.47                   0.21
ss_hot    39.85              39.44                   45.25              45.07                   0.41
ff_cold   46.43              46.39                   43.76              43.74                   0.04
ff_hot    42.51              41.36                   46.57              46.47                   1.15
========= ================== ======================= ================== ======================= ===========

The model without Rz and the paths above the PG pole read 1.09 dB at ff_hot on the same netlist, so the new
paths add 0.06 dB there. They barely act at 10 kHz, and the rest of the 1.1 dB at ff_hot and 2 mA was there
before them.

At 10 mA the amplifier's VFILT path is about 2 dB above the feed-through at tt (from the extracted values, with
the loop open) and lags it by about 110 degrees, so the sum depends on both paths' phase. The model needs the
filter's floor, the split of the amplifier's supply current and the ladder's coupling to get that sum right: a
first version with a single-pole filter and without the coupling read 2.1 dB high at 10 mA.

Records
-------

``make model-records`` runs the bench ``model_records`` (tools/model_records.py, configured in
records/records.toml) at tt. It extracts the parameters as above, runs the model in Icarus at each frequency with a
step small enough for it (5 ns at 100 Hz down to 8 ps at 125 MHz, 1000 steps a period or more), and runs
benches/model/psrr_reference.sp once for the transistors. It then sweeps the model over every code and half step
at 1.80 V and 5 mA, 20 us a code, and simulates the transistors at codes 0, 8, 16, 24 and 31 with half low
(benches/model/codes_reference.sp). These records are outside CI because they take about 6 min.

The run below was made at tt with schematic blocks, run in a working copy on 2026-12-25
(``signoff sim records/records.toml model_records --schematic --corner tt``), with the same circuit as the
extracted values above. Differences are model minus transistors, and none is beyond 3 dB.

Supply rejection (dB)
~~~~~~~~~~~~~~~~~~~~~

========= ========== ================ ========== =========== ================= ==========
Frequency model 2 mA transistors 2 mA difference model 10 mA transistors 10 mA difference
========= ========== ================ ========== =========== ================= ==========
100 Hz    37.76      37.80            -0.04      38.56       38.98             -0.42
1 kHz     38.03      38.07            -0.04      38.75       39.16             -0.41
10 kHz    47.29      46.96            +0.33      44.81       44.76             +0.05
100 kHz   23.55      23.88            -0.33      41.78       41.57             +0.21
1 MHz     10.76      9.95             +0.81      17.14       18.94             -1.79
10 MHz    21.19      21.58            -0.39      13.94       13.53             +0.41
100 MHz   38.50      38.57            -0.07      29.86       29.69             +0.17
125 MHz   39.62      39.67            -0.06      31.66       31.49             +0.16
========= ========== ================ ========== =========== ================= ==========

The model holds within 0.9 dB at every point but one, 1 MHz at 10 mA, where it reads 1.8 dB too little
rejection. That point lies below the 10 mA crossover (2.2 MHz at tt in the ``psrr`` bench on the same
schematics), where the loop still has gain and the model has neither the ladder's feed-forward lead on FB nor
the pole of the amplifier's mirror. From 10 to 125 MHz the output is set by PG's tracking, the pull through the
pass Cgd, C_vin,out and Rz. The model without these paths, run through the same records on this circuit, read
4.7 to 13.0 dB too much rejection at 10 and 100 MHz, and 6.6 dB too little at 1 MHz and 10 mA, where Rz adds
loop gain. At 125 MHz and 10 mA the model gives 31.7 dB against 31.5 dB on transistors, so a system simulation
can take the ripple at that frequency from the model. The ripple row itself is still judged on transistors
only.

Output over the codes
~~~~~~~~~~~~~~~~~~~~~

Every code settled to its ``static_vout`` within 0.1 mV in 20 us.

==== =================== ==================== ========================= ===============
Code model, half low (V) model, half high (V) transistors, half low (V) difference (mV)
==== =================== ==================== ========================= ===============
0    1.3619              1.3607               1.3601                    +1.76
1    1.3643              1.3631
2    1.3668              1.3656
3    1.3692              1.3680
4    1.3717              1.3705
5    1.3742              1.3729
6    1.3767              1.3754
7    1.3792              1.3779
8    1.3817              1.3804               1.3798                    +1.86
9    1.3842              1.3829
10   1.3867              1.3855
11   1.3892              1.3880
12   1.3918              1.3905
13   1.3943              1.3931
14   1.3969              1.3956
15   1.3995              1.3982
16   1.4021              1.4008               1.4001                    +1.96
17   1.4046              1.4033
18   1.4072              1.4059
19   1.4099              1.4085
20   1.4125              1.4112
21   1.4151              1.4138
22   1.4177              1.4164
23   1.4204              1.4191
24   1.4230              1.4217               1.4210                    +2.08
25   1.4257              1.4244
26   1.4284              1.4270
27   1.4311              1.4297
28   1.4338              1.4324
29   1.4365              1.4351
30   1.4392              1.4378
31   1.4419              1.4406               1.4398                    +2.17
==== =================== ==================== ========================= ===============

The model reads 1.8 to 2.2 mV high at every code. The extraction itself agrees with the whole regulator at
its two loads (code 16: 1.4052 V and 1.3968 V both in the extraction deck and on transistors), so the
difference comes from
interpolating the load regulation linearly between 2 and 10 mA. The load-following tail only grows above about
2 mA, so the output at 5 mA is not on the straight line between the two loads. An extraction point at 5 mA
would remove it, and it has not been added. The mean step over codes 0 to 31 is 2.582 mV in the model and
2.568 mV on transistors. The half step was not simulated on transistors here.
