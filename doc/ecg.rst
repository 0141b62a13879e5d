=============================
sasexg Synthetic ECG Runs
=============================

1. Record
=========

A synthetic ECG from model/ecg.py is applied to the channel under the
conditions of the channel bench. Every beat is a sum of five Gaussian
waves, placed relative to its R peak as the table gives them.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22

   * - Wave
     - Centre from R (ms)
     - Width, sigma (ms)
     - Height (mV)
   * - P
     - -200
     - 25
     - 0.15
   * - Q
     - -40
     - 10
     - -0.10
   * - R
     - 0
     - 10
     - 1.00
   * - S
     - 40
     - 10
     - -0.20
   * - T
     - 300
     - 40
     - 0.30

The first R peak is at 0.4 s and the beats follow at 70 per minute. Each
R-to-R interval and each beat's height scale carry a 3 % spread, drawn
from numpy's default generator with seed 20, so the record is the same on
every run. The record lasts 10 s at the model's 10 us step. It is applied
differentially on the 300 mV electrode offset, with 100 mVpp of 50 Hz
common mode:

- inp = VREF + 0.15 V + ecg/2 + 0.05 V sin(2 pi 50 Hz t)
- inn = VREF - 0.15 V - ecg/2 + 0.05 V sin(2 pi 50 Hz t)

VREF is 0.37 V. The transistor run takes the first second of the same
record through a 10 kohm source resistance on each electrode, as the
channel bench does.

2. Figures
==========

The figures are measured by model/ecg.py in the same way at the input
(the differential electrode voltage) and at the output.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Definition
   * - R ratio
     - Mean R amplitude at the output over 100 times that at the input.
       The R amplitude of a beat is its peak over a local baseline, the
       mean of the medians of the PR segment (130 ms to 80 ms ahead of
       the peak) and the ST segment (80 ms to 130 ms after it). The
       fitted 50 Hz tone is taken out and a 2 ms moving average is
       applied first.
   * - 50 Hz residue
     - Peak 50 Hz amplitude of the output, divided by the measured gain
       (100 times the R ratio), less the 50 Hz content of the ECG itself
       at the input, in uV referred to the input. Each tone is a least
       squares fit of 50 Hz, a level and a slope over whole periods.
   * - Baseline
     - Median of the output, with its fitted 50 Hz tone taken out, less
       VREF.
   * - CPU
     - CPU seconds of the simulator process. The model's build is not
       counted. For ngspice it is its own total analysis time, the
       optran operating point included.

On the 10 s record the R peaks and the 50 Hz fit start after the first
2 s and the baseline is taken over the last 2 s. On the one-second
record they start after 0.2 s and the baseline is taken over the last
0.5 s. Note that the one-second record holds a single R peak, at 0.4 s.

3. Model
========

The table gives the figures of the 10 s record through the real-number
model. The model's parameters at each corner come from the model bench
(``signoff sim signoff/sasexg.toml model --corner C``), which simulates
the extracted LNA core and the schematic blocks at that corner.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 20 16 14

   * - Corner
     - Simulator
     - R ratio
     - 50 Hz residue (uV)
     - Baseline (mV)
     - CPU (s)
   * - tt
     - Icarus
     - 0.9992
     - 4.84
     - -0.28
     - 62.3
   * - tt
     - Verilator
     - 0.9992
     - 4.84
     - -0.28
     - 4.1
   * - slow_cold
     - Icarus
     - 1.0026
     - 2.27
     - 0.57
     - 64.1
   * - slow_cold
     - Verilator
     - 1.0026
     - 2.27
     - 0.57
     - 2.6
   * - fast_hot
     - Icarus
     - 0.9914
     - 6.62
     - -5.70
     - 57.6
   * - fast_hot
     - Verilator
     - 0.9914
     - 6.62
     - -5.70
     - 2.6

Icarus and Verilator give the same record. The largest difference
between their outputs is 2.9e-9 uV at tt, 0 at slow_cold and 6.6e-9 uV at
fast_hot, which is at the level of double-precision rounding.

The R ratio follows the model's midband gain at each corner (99.88,
100.22 and 99.21). The 50 Hz residue is the model's common-mode ratio at
50 Hz times the 50 mV peak of the mains. At fast_hot the lower band edge
is 0.107 Hz, so within the record the output settles to the mean of the
ECG, which lies about 65 uV above its isoelectric line. This moves the
baseline to -5.7 mV. At tt and slow_cold the lower edge is below 4 mHz
and the baseline stays within 0.6 mV of VREF.

.. image:: plots/ecg.png

Input times 100 and the model's output from 2 s to 6 s at the three
corners (Icarus).

4. Transistors at tt
====================

The first second of the record was run through the transistors at tt
with benches/ecg.sp (``signoff sim signoff/extra/sasexg_extra.toml ecg
--corner tt``): the extracted LNA core with the reference, restore block
and driver as schematics, gmin=1e-18, the operating point from the 25 ms
optran transient of the channel decks, then a transient of 1 s with
10 us steps at most. The electrodes are driven from the record by an
XSPICE filesource. Because ngspice cuts trtol to 1 when an XSPICE device
is present, the deck sets xtrtol=7, the default of the channel decks.
The table compares it with the model's run of the same second.

.. list-table::
   :header-rows: 1
   :widths: 26 14 20 16 14

   * - Simulation
     - R ratio
     - 50 Hz residue (uV)
     - Baseline (mV)
     - CPU (s)
   * - Transistors, ngspice
     - 0.9988
     - 4.83
     - 0.39
     - 960
   * - Model, Icarus
     - 0.9975
     - 5.10
     - 0.60
     - 6.55
   * - Model, Verilator
     - 0.9975
     - 5.10
     - 0.60
     - 0.50

Of ngspice's 960 s, the transient took 945 s. The transistors took 146
times the CPU of the model in Icarus and 1913 times that in Verilator for
the same second. These ratios are a benchmark and no limit applies to
them. Every CPU time was taken on the shared 8-core machine while other
simulations ran.

5. Run
======

The figures come from one run of ``make ecg`` on the working tree on top
of commit 3c039ee. The target ran the model bench at the three corners,
the model in both simulators and the plot. It did not repeat the
transistor run. That run had been made before with the same command, deck
and record, and its raw file was newer than the deck, the record, the
cells and the drawn core, so make took it as up to date. Its figures were
measured again from its raw file by the same model/ecg.py.

Nothing in this run failed. The following was not run:

- the transistors at slow_cold and fast_hot, and beyond the first second
- mismatch samples, in the transistors or the model
- device noise in the transistor transient, while the model adds its own
  input noise

The one-second comparison rests on one R peak, and the model's output
differs from the transistors' there by its own noise as well as by any
error of the model.
