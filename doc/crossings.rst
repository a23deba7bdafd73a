Crossings
=========

The three sign-off corners pair slow devices with cold, low supply and high passives, and fast devices with
hot, high supply and low passives. ``make crossings`` runs the loop, psrr, noise, iq, startup and trim benches
once at the crossings that those corners leave out. They are defined in crossings/crossings.toml, which includes
signoff/ldo.toml, so signoff judges every figure against its own row.

The run below was made on 2026-12-25 at commit 9b5f165, with the drawn core extracted (capacitance only) and the
bias cell, ladder and comparator as schematics. It took 4 min 23 s of wall time on 8 cores.

=========================== ======= ======== ====== ================================
Crossing                    Process Supply   Temp   Passives
=========================== ======= ======== ====== ================================
ss_hot_low                  ss      1.71 V   125 C  typical
ff_hot_low                  ff      1.71 V   125 C  typical
ff_cold_high                ff      1.98 V   -40 C  typical
ss_cold_passives_low        ss      1.71 V   -40 C  res and cap low
ff_hot_passives_high        ff      1.98 V   125 C  res and cap high
=========================== ======= ======== ====== ================================

Figures
-------

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - phase margin 2 mA (50 deg)
     - 68.5
     - 68.7
     - **46.4**
     - 51.3
     - 65.1
   * - phase margin 10 mA (50 deg)
     - 71.8
     - 68.5
     - **39.3**
     - 53.3
     - 60.6
   * - 10 mA crossover, kHz
     - 802
     - 903
     - 2032
     - 1664
     - 1015
   * - PSRR 10 kHz 2 mA (36 dB)
     - 39.2
     - 37.0
     - 43.8
     - 41.0
     - 40.5
   * - PSRR 10 kHz 10 mA (40 dB)
     - 40.5
     - 41.4
     - 42.0
     - **38.6**
     - 43.6
   * - PSRR 1 MHz 10 mA (20 dB, stretch)
     - 7.9
     - 8.5
     - 17.4
     - 12.9
     - 11.5
   * - noise (60 uV)
     - **66.5**
     - **62.2**
     - 34.9
     - 39.7
     - **66.2**
   * - quiescent current, uA (100, tt)
     - 37.0
     - 41.0
     - 38.3
     - 40.6
     - 41.8
   * - start-up 2 / 10 mA, us (200)
     - 77.9 / 77.4
     - 83.4 / 82.7
     - 76.3 / 76.1
     - 54.1 / 53.9
     - 106.2 / 105.3
   * - trim error, mV (3), and code
     - 0.63, 16
     - 0.23, 15
     - 1.00, 16
     - 0.21, 17
     - 0.72, 14

Bold figures miss their row. The quiescent row is stated at tt only, so its figures here are for information.
Every block works at every crossing: the regulator starts, trims and regulates.

What the misses show
--------------------

Phase margin at ff, -40 C and 1.98 V
  The amplifier's pair runs near weak inversion, where gm goes as 1/T, and its load-following tail copies a
  fixed share of the load current. The 10 mA crossover therefore spreads from 0.8 MHz at ss and 125 C to
  2.0 MHz at ff and -40 C, where it comes within a factor of 1.5 of the output pole (140 Ohm with about 360 pF)
  and loses its margin. The noise row at 125 C needs the bandwidth that the cold end cannot stand, which is the
  trade that the second and third noise attempts made (doc/design_notes.rst). A tail that tracks temperature as
  well as load would remove the spread.

Noise at 125 C
  The diode and sink noise, 200 times larger at the pass, is cut only by the loop gain below the crossover.
  At 125 C there is about a third more thermal noise and the crossover falls to 0.8 to 1.0 MHz, so the diode
  group alone gives 41 to 45 uV.

Supply rejection at ss, -40 C, 1.71 V with low passives
  Low resistance and capacitance move the filter's pole up by about 40%, so VFILT carries -3.3 dB of the input
  ripple at 10 kHz instead of -5.6 dB, and the amplifier's own supply path sets the figure.

These cases are listed in signoff/pending (crossings_phase_margin, crossings_noise, crossings_psrr). They are not
part of a configuration that CI runs.
