Crossings
=========

The five sign-off corners pair each process with the passives and the temperature that load it most, and the
short benches sweep -40 and 125 C and 1.71 and 1.98 V at every corner. ``make crossings`` runs the loop, psrr,
noise, iq, startup and trim benches once at what that leaves out: the mixed processes sf and fs (the sink drives
a PMOS diode and the NMOS pair a PMOS mirror, so the two kinds move apart) at both temperatures and supplies,
and ss and ff with typical passives at 27 C and both supplies. The corners are defined in
crossings/crossings.toml, which includes signoff/ldo.toml, so signoff judges every figure against its own row.
Passives are typical at every crossing. The crossings were not run again with the bleed and the
temperature-following tail, so the run below is of the circuit before them.

The run below is ``make crossings`` of 2026-12-25 on the circuit and layout of commit 9d33d38 (the current-mirror
amplifier, the four-bar filter and the 75 kOhm, 200 pF soft start), with the drawn core extracted (capacitance
only) and the bias cell, ladder and comparator as schematics. The commits after it up to this record change the
model, its bench and documents, not the circuit or the layout.

Figures
-------

The own path is VOUT/VFILT at 10 kHz with VIN held, and start-up gives the slower load with the largest fall of
VOUT below its running maximum after EN in parentheses.

.. list-table::
   :header-rows: 1

   * - Crossing
     - phase margin 2 / 10 mA, deg (50)
     - crossover 2 / 10 mA, kHz
     - rejection 10 kHz 2 / 10 mA, dB (36 / 40)
     - own path 10 kHz 2 / 10 mA, dB
     - rejection 100 Hz 2 / 10 mA, dB
     - rejection 1 MHz 10 mA, dB (20, stretch)
     - noise, uV (60)
     - start-up, us (200), and fall, mV
     - quiescent current, uA (100 at tt)
     - trim error, mV (3), and code
   * - sf, -40 C, 1.71 V
     - 62.8 / 80.0
     - 536 / 3170
     - 48.3 / 57.1
     - -68.5 / -70.5
     - 64.9 / 58.9
     - 18.3
     - 35.1
     - 73.8 (1.9)
     - 45.1
     - 0.38, code 17
   * - sf, -40 C, 1.98 V
     - 58.9 / 67.7
     - 589 / 4309
     - 53.5 / 54.9
     - -69.7 / -90.9
     - 67.4 / 68.9
     - 23.7
     - 32.9
     - 73.8 (4.6)
     - 44.5
     - 0.29, code 17
   * - sf, 125 C, 1.71 V
     - 72.5 / 97.7
     - 290 / 1165
     - 41.5 / 55.3
     - -69.1 / -79.5
     - 64.0 / 59.1
     - 13.9
     - 51.9
     - 80.4 (0.0)
     - 43.2
     - 0.21, code 18
   * - sf, 125 C, 1.98 V
     - 68.3 / 92.2
     - 325 / 1662
     - 45.9 / 58.2
     - -69.9 / -98.2
     - 66.6 / 66.3
     - 18.9
     - 51.5
     - 80.4 (0.0)
     - 42.9
     - 0.31, code 18
   * - fs, -40 C, 1.71 V
     - 62.3 / 82.5
     - 533 / 2991
     - 47.6 / 54.9
     - -69.1 / -65.6
     - 65.7 / 54.7
     - 18.1
     - 35.4
     - 73.7 (3.9)
     - 44.8
     - 0.35, code 17
   * - fs, -40 C, 1.98 V
     - 58.0 / 66.9
     - 581 / 4146
     - 52.6 / 56.5
     - -70.5 / -80.2
     - 68.5 / 72.0
     - 23.3
     - 33.1
     - 73.8 (7.1)
     - 44.1
     - 0.27, code 17
   * - fs, 125 C, 1.71 V
     - 72.2 / 97.6
     - 290 / 1071
     - 41.1 / 51.4
     - -69.5 / -57.3
     - 64.2 / 64.7
     - 13.4
     - 53.1
     - 80.3 (0.0)
     - 45.9
     - 0.24, code 18
   * - fs, 125 C, 1.98 V
     - 68.0 / 91.8
     - 324 / 1606
     - 45.3 / 62.7
     - -70.6 / -71.7
     - 67.1 / 72.3
     - 18.4
     - 52.0
     - 80.2 (0.0)
     - 46.4
     - 0.33, code 18
   * - ss_typical, 27 C, 1.71 V
     - 66.6 / 93.0
     - 403 / 1787
     - 45.0 / 55.3
     - -69.0 / -65.2
     - 64.8 / 55.0
     - 15.5
     - 43.6
     - 73.3 (0.7)
     - 43.9
     - 0.37, code 17
   * - ss_typical, 27 C, 1.98 V
     - 62.4 / 82.3
     - 445 / 2628
     - 49.7 / 57.4
     - -70.3 / -91.4
     - 67.5 / 68.1
     - 20.9
     - 41.3
     - 73.5 (2.9)
     - 43.3
     - 0.27, code 17
   * - ff_typical, 27 C, 1.71 V
     - 66.2 / 89.2
     - 419 / 2281
     - 45.2 / 60.2
     - -69.5 / -70.7
     - 65.5 / 63.1
     - 17.1
     - 40.3
     - 78.5 (0.1)
     - 44.2
     - 0.61, code 18
   * - ff_typical, 27 C, 1.98 V
     - 61.9 / 77.9
     - 460 / 3047
     - 49.7 / 56.2
     - -70.3 / -85.2
     - 68.0 / 69.8
     - 21.7
     - 39.1
     - 78.5 (0.6)
     - 43.7
     - 0.69, code 18

Every row is met at every crossing, and every block works there: the regulator starts, trims and regulates.
The quiescent row is stated at tt only, so its figures here are for information. The stretch rows miss as they
do at the sign-off corners (rejection at 1 MHz 13.4 to 23.7 dB against 20, noise 32.9 to 53.1 uV against 40).

What the crossings show
-----------------------

The mixed corners fall inside the range of the five sign-off corners. The least margin, 58.0 degrees at 2 mA
(fs, -40 C, 1.98 V), lies above the sign-off corners' 54.0 degrees at ff_cold, because typical passives give
a larger C_EA than the low passives of ff_cold. The least rejection at 10 kHz and 2 mA, 41.1 dB at fs, 125 C and
1.71 V, is close to the sign-off corners' least (40.3 dB at ss_hot, 125 C, 1.71 V). The rejection at 100 Hz
stays at 54.7 dB or above. The noise at the hot crossings (51.4 to 53.1 uV) stays below ss_cold's 55.4 uV at
125 C.

The amplifier's own path misses its -60 dB target at one crossing, fs at 125 C and 1.71 V with 10 mA, where it
reads -57.3 dB (and -56.1 dB at 100 Hz). The loss is the low-frequency part of the path, not the coupling into
VREF_SS. The slow PMOS copies sit nearest the edge of saturation there (VFILT - EA_OUT is 0.41 V) with the NMOS
diode 22 mV above EA_OUT, so their gds no longer cancel as well. The rejection rows hold there (51.4 dB at
10 kHz and 10 mA, 64.7 dB at 100 Hz), and the target is met at every sign-off combination (at most -62.1 dB),
so no change was made; the case is listed here.

Nothing is listed in signoff/pending from this run. The crossings of the earlier three-corner sign-off (phase
margin at ff, -40 C, 1.98 V, noise at 125 C and rejection at ss, -40 C, 1.71 V with low passives) are now
judged by the ff_cold, ss_hot and ss_cold corners and their sweeps.
