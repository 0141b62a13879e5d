=========================
sasexg Crossing Runs
=========================

1. Conditions
=============

Each block's shortest bench was run once, outside CI, at the crossings
that the proof range allows beyond the three sign-off corners, with the
benches of ``make crossings`` (configuration
signoff/extra/sasexg_extra.toml, gmin=1e-18). The LNA core is its
extraction, the other blocks are schematics. The circuits are those of
commit b521ebb; the ac deck then took 20 us optran steps at every supply
(b521ebb takes 10 us at 1.08 V). An earlier set of runs on
commit 3a888f8 found the settling-phase offset of section 3.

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
     - 6.5
     - 9.5
     - 6.3
   * - Ready threshold rising, V (threshold)
     - 0.857
     - 0.763
     -
     - 0.980
     - 0.751
   * - Ready hysteresis, mV (threshold)
     - 55
     - 53
     -
     - 43
     - 55
   * - LNA phase margin, deg (loop)
     - 83.3
     - 81.7
     - 82.0
     - 82.2
     - 83.4
   * - Driver phase margin, deg (loop)
     - 78.9
     - 72.1
     - 73.6
     - 73.0
     - 79.6
   * - Settling-phase phase margin, deg (loop_restore)
     - 77.3
     - 75.0
     - 76.3
     - 76.8
     - 77.1
   * - Settling-phase LNA output from VREF, mV (loop_restore)
     - -0.00
     - -0.07
     - -0.03
     - 0.01
     - -0.08
   * - Gain at 100 Hz, dB (ac)
     - 40.01
     - 39.93
     -
     - 39.98
     - 39.96
   * - Lower edge, Hz (ac)
     - 0.0036
     - 0.109
     -
     - 0.00093
     - 0.090
   * - Upper edge, Hz (ac)
     - 7792
     - 12039
     -
     - 11774
     - 8251
   * - LNA output from VREF after the release, mV (ac)
     - 0.05
     - 0.37
     -
     - 0.12
     - 0.07
   * - Supply current, uA (supply)
     - 19.7
     - 25.1
     - 20.4
     - 19.5
     - 20.6

Runs that did not complete:

- threshold at ff_high_cold: ngspice stopped with timestep too small at
  2.6 ms, during the rising ramp (node xbias.vn), as on commit 3a888f8.
- ac at ff_high_cold: the 25 ms operating-point transient stopped with
  timestep too small (Design Failure Notes, note 6.8); on commit 3a888f8
  it completed.

3. Findings
===========

Every completed figure meets its sign-off row at these crossings.

- On commit 3a888f8 the LNA output sat 52 mV below VREF in the settling
  phase at ff_passive_wcs (loop_restore) and 77 mV below it after the
  release (ac). The thin-oxide pull-down of the element gate leaked most
  of the replica's current there (Design Failure Notes, note 6.11); with
  a thick-oxide pull-down the same crossing gives -0.08 mV and 0.07 mV.
- The two runs above did not complete and are listed on signoff/pending.

The LNA headroom margins that the ac bench prints at the crossings use the
saturation voltages of the sign-off corner with the same supply, so at
ff_low_hot they are those of slow_cold and read high; they are left out of
the table.
