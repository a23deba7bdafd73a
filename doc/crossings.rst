Crossings
=========

The five sign-off corners pair each process with the passives and the temperature that load it most, and the
short benches sweep -40 and 125 C and 1.71 and 1.98 V at every corner. ``make crossings`` runs the loop, psrr,
noise, iq, startup and trim benches once at what that leaves out: the mixed processes sf and fs (the sink drives
a PMOS diode and the NMOS pair a PMOS mirror, so the two kinds move apart) at both temperatures and supplies,
and ss and ff with typical passives at 27 C and both supplies. The corners are defined in
crossings/crossings.toml, which includes signoff/ldo.toml, so signoff judges every figure against its own row.
Passives are typical at every crossing.

The run below was made on 2026-12-25 on the circuit and layout of commit e91b621 (``make crossings`` split into
its signoff calls), with the drawn core extracted (capacitance only) and the bias cell, ladder and comparator as
schematics. The trim runs used the trim deck of commit 8e8faeb, whose 100 ns step and clock without
a pin capacitor change no code and move the trim error by at most 2 uV.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - phase margin 2 / 10 mA, deg (50)
     - crossover 2 / 10 mA, kHz
     - rejection 10 kHz 2 / 10 mA, dB (36 / 40)
     - rejection 1 MHz 10 mA, dB (20, stretch)
     - noise, uV (60)
     - start-up, us (200)
     - quiescent current, uA (100 at tt)
     - trim error, mV (3), and code
   * - sf, -40 C, 1.71 V
     - 62.0 / 79.3
     - 525 / 3069
     - 47.6 / 43.2
     - 18.4
     - 33.6
     - 73.7
     - 40.1
     - 0.85, code 17
   * - sf, -40 C, 1.98 V
     - 58.3 / 68.5
     - 566 / 3993
     - 48.0 / 44.4
     - 23.6
     - 31.5
     - 73.7
     - 39.4
     - 0.22, code 16
   * - sf, 125 C, 1.71 V
     - 72.3 / 97.3
     - 276 / 1134
     - 37.8 / 44.2
     - 13.8
     - 50.2
     - 80.6
     - 38.3
     - 0.75, code 16
   * - sf, 125 C, 1.98 V
     - 68.3 / 91.7
     - 304 / 1575
     - 41.1 / 45.3
     - 18.7
     - 50.0
     - 80.7
     - 37.8
     - 1.04, code 14
   * - fs, -40 C, 1.71 V
     - 61.6 / 81.0
     - 508 / 2862
     - 49.1 / 43.3
     - 18.1
     - 33.9
     - 73.7
     - 39.7
     - 0.58, code 17
   * - fs, -40 C, 1.98 V
     - 57.6 / 68.1
     - 546 / 3719
     - 49.8 / 45.3
     - 23.1
     - 31.9
     - 73.7
     - 38.8
     - 0.92, code 16
   * - fs, 125 C, 1.71 V
     - 71.9 / 96.9
     - 272 / 1063
     - 42.4 / 43.3
     - 13.3
     - 51.1
     - 80.3
     - 40.6
     - 0.56, code 15
   * - fs, 125 C, 1.98 V
     - 67.7 / 91.2
     - 303 / 1497
     - 46.8 / 46.2
     - 18.1
     - 50.8
     - 80.2
     - 41.0
     - 1.08, code 14
   * - ss_typical, 27 C, 1.71 V
     - 66.0 / 91.8
     - 388 / 1774
     - 47.0 / 43.9
     - 15.6
     - 42.0
     - 73.4
     - 38.8
     - 0.81, code 17
   * - ss_typical, 27 C, 1.98 V
     - 62.0 / 82.1
     - 422 / 2467
     - 49.1 / 45.3
     - 20.8
     - 40.0
     - 73.3
     - 38.1
     - 1.39, code 15
   * - ff_typical, 27 C, 1.71 V
     - 65.5 / 88.4
     - 403 / 2139
     - 46.7 / 44.8
     - 16.9
     - 39.0
     - 78.4
     - 39.1
     - 0.43, code 16
   * - ff_typical, 27 C, 1.98 V
     - 61.3 / 78.3
     - 437 / 2759
     - 48.8 / 45.4
     - 21.4
     - 38.0
     - 78.4
     - 38.5
     - 0.01, code 15

Every row is met at every crossing, and every block works there: the regulator starts, trims and regulates.
The quiescent row is stated at tt only, so its figures here are for information. The stretch rows miss as they
do at the sign-off corners (rejection at 1 MHz 13.3 to 23.6 dB against 20, noise 31.5 to 51.1 uV against 40).

What the crossings show
-----------------------

The mixed corners fall inside the range of the five sign-off corners. The least margin, 57.6 degrees at 2 mA
(fs, -40 C, 1.98 V), lies above the sign-off corners' 53.4 degrees at ff_cold, because typical passives give
a larger C_EA than the low passives of ff_cold. The least rejection at 2 mA, 37.8 dB at sf, 125 C and 1.71 V,
is 1.5 dB below the sign-off corners' 39.3 dB at ff_hot. The slow NMOS of sf gives the sink the least
gm at the hot end, where the loop gain at 10 kHz is already least. The noise at the hot crossings (50.0 to
51.1 uV) stays below ss_cold's 53.4 uV at 125 C.

Nothing is listed in signoff/pending from this run. The crossings of the earlier three-corner sign-off (phase
margin at ff, -40 C, 1.98 V, noise at 125 C and rejection at ss, -40 C, 1.71 V with low passives) are now
judged by the ff_cold, ss_hot and ss_cold corners and their sweeps.
