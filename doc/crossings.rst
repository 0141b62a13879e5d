=========================
sasexg Crossing Runs
=========================

1. Conditions
=============

Each block's shortest bench was run once, outside CI, at the crossings
that the proof range allows beyond the three sign-off corners, with
``make crossings`` (configuration signoff/extra/sasexg_extra.toml). The
LNA core is its extraction, the other blocks are schematics. The circuits
are those of commit 3a888f8. The threshold runs used an earlier version of
the threshold bench whose supply ramped down only to 0.7 V.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 10 30

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
   * - ss_hot
     - ss
     - 1.08 V
     - 70 C
     - wcs
   * - ff_low_hot
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ff_high_cold
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - ss_passive_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_passive_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

2. Results
==========

The table gives the figures of each run. An empty cell is a run that did
not complete; its reason follows the table.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12

   * - Figure (bench)
     - ss_hot
     - ff_low_hot
     - ff_high_cold
     - ss_passive_bcs
     - ff_passive_wcs
   * - Bias start-up, us (startup)
     - 9.5
     - 6.6
     - 6.4
     - 9.4
     - 6.4
   * - Ready threshold rising, V (threshold)
     - 0.857
     - 0.763
     -
     - 0.980
     - 0.76 (rising only)
   * - Ready hysteresis, mV (threshold)
     - 55
     - 53
     -
     - 43
     -
   * - LNA phase margin, deg (loop)
     - 83.3
     - 81.7
     - 82.0
     -
     -
   * - Driver phase margin, deg (loop)
     - 78.9
     - 72.1
     - 73.6
     -
     -
   * - Settling-phase phase margin, deg (loop_restore)
     - 77.9
     - 81.0
     - 76.7
     - 76.9
     - 83.3
   * - Settling-phase LNA output from VREF, mV (loop_restore)
     - -0.01
     - -0.43
     - -0.03
     - 0.01
     - -51.9
   * - Gain at 100 Hz, dB (ac)
     - 40.01
     - 39.93
     - 39.96
     -
     - 39.97
   * - Lower edge, Hz (ac)
     - 0.0016
     - 0.061
     - 0.0012
     -
     - 0.011
   * - Upper edge, Hz (ac)
     - 7792
     - 12035
     - 12770
     -
     - 8192
   * - Supply current, uA (supply)
     - 19.7
     - 25.1
     - 20.4
     -
     - 20.6

Runs that did not complete or miss a figure:

- threshold at ff_high_cold: ngspice stopped with timestep too small at
  2.6 ms, during the rising ramp (node xbias.vn).
- threshold at ff_passive_wcs: the falling threshold lies below 0.7 V, the
  bottom of that bench's ramp then; the bench now ramps down to 0.5 V.
- supply, loop and ac at ss_passive_bcs, and loop at ff_passive_wcs: the
  operating-point transient stopped with timestep too small (Design
  Failure Notes, note 6.8).

3. Findings
===========

Every completed figure meets its sign-off row at these crossings. Two
results are open and listed on signoff/pending:

- At ff_passive_wcs the LNA output sits 52 mV below VREF in the settling
  phase (loop_restore bench) and 77 mV below VREF after the release (ac
  bench), against at most 0.5 mV and 6.7 mV at every other corner and
  crossing, so its low-end output margin for the full swing is -67 mV
  there. A 52 mV error held through a 0.9 GOhm element points to tens of
  picoamperes of DC current into an input node at that crossing. The cause
  is not found yet; the restore bench was not run there.
- Five runs did not complete in ngspice (above).

The LNA headroom margins that the ac bench prints at the crossings use the
saturation voltages of the sign-off corner with the same supply, so at
ff_low_hot they are those of slow_cold and read high; they are left out of
the table.
