=========================================
sasexg Datasheet Figures Without Limits
=========================================

1. Conditions
=============

The channel has figures that the specification does not bound but a
datasheet still gives: supply rejection, slew rate, output swing, the input
level at 1 % THD and the operating point of both OTAs. Four benches measure
them at tt, slow_cold and fast_hot (corners as in the datasheet, section 3).
They are listed in signoff/extra/sasexg_extra.toml, which CI does not run,
and ``make datasheet`` runs all twelve. Every run uses gmin=1e-18 and has no
mismatch.

The table lists the benches and the netlist that each one simulates.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Bench
     - Circuit
     - Netlist
   * - psrr
     - Whole channel, two AC analyses
     - Extracted LNA core (capacitance only), other blocks schematic
   * - slew
     - Driver alone with the reference, unity gain, 5 pF load
     - Schematic
   * - swing
     - Whole channel, 100 Hz tone in 60 ms transients
     - Extracted LNA core (capacitance only), other blocks schematic
   * - ota_sizing
     - Each OTA alone with its own reference, unity gain at VREF
     - Schematic LNA OTA and driver

The figures below are from one run of ``make datasheet`` on the working
tree on top of commit 3c039ee. HEAD was d4c9322 when the run started, and
3c039ee landed while it ran. The files that the benches read (cells,
layout, shared bench parameters and measure/thd.py) were last changed before
the run started and match 3c039ee. All twelve runs completed and the
target exited with status 0.

2. Supply rejection
===================

PSRR is the differential gain divided by the gain from vdd to out. Each gain
comes from its own AC analysis, with 1 V of AC either across the electrodes
(each through 10 kOhm) or on vdd. Both analyses start from the operating
point of the ac bench, the end of a 25 ms optran transient through both
restore phases. VREF is an ideal source in this bench, so rejection of noise
on VREF is not part of the figure.

The table gives both gains and their ratio at 50 Hz and 1 kHz.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 8

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Differential gain, 50 Hz
     - 39.99
     - 40.02
     - 39.93
     - dB
   * - Gain from vdd, 50 Hz
     - -60.04
     - -46.66
     - -75.37
     - dB
   * - PSRR, 50 Hz
     - 100.0
     - 86.7
     - 115.3
     - dB
   * - Differential gain, 1 kHz
     - 39.95
     - 39.95
     - 39.90
     - dB
   * - Gain from vdd, 1 kHz
     - -45.94
     - -37.98
     - -49.88
     - dB
   * - PSRR, 1 kHz
     - 85.9
     - 77.9
     - 89.8
     - dB

3. Slew rate
============

In band the channel never slews. A tone of 150 mV peak at 10 kHz, near its
upper edge, moves out at under 0.01 V/us. The slew bench therefore drives
the driver alone,
in unity gain as in the channel, with its own sasexg_bias on vbp and 5 pF on
its output. The input steps between VREF - 150 mV and VREF + 150 mV with
2 ns edges through 1 kOhm. The rate is read between 10 % and 90 % of each
300 mV output step, and also at the steepest point of each edge. The first
20 ns after an input edge are left out of the steepest point, because they
carry about 3 mV of feedthrough at twice the slew rate. The formula
min(I1/Cc, I2/(Cc + CL)) takes I1 and I2 from the drain currents of xm5 and
xm7 with the input at VREF, and Cc from the kit's model of xcc at the
corner.

The table gives the measured rates next to the formula.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 8

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Cc
     - 2.00
     - 2.20
     - 1.80
     - pF
   * - I1/Cc
     - 0.988
     - 0.720
     - 1.432
     - V/us
   * - I2/(Cc + CL)
     - 1.145
     - 0.899
     - 1.529
     - V/us
   * - Formula, the smaller of the two
     - 0.988
     - 0.720
     - 1.432
     - V/us
   * - Rising, 10 % to 90 %
     - 0.754
     - 0.569
     - 1.024
     - V/us
   * - Falling, 10 % to 90 %
     - 0.830
     - 0.623
     - 1.148
     - V/us
   * - Rising, steepest point
     - 0.792
     - 0.596
     - 1.082
     - V/us
   * - Falling, steepest point
     - 0.935
     - 0.693
     - 1.320
     - V/us

The first stage sets the formula at every corner. The measured rates stay
below it, by more on the rising edge (steepest point 76 % to 83 % of the
formula) than on the falling edge (92 % to 96 %). The 10 % to 90 % rates
are lower again, because the end of each step settles linearly. The bench
does not show where the missing current goes.

4. Output swing and distortion
==============================

The swing bench runs the whole channel as the thd bench does, with a
100 Hz differential tone on 300 mV of electrode offset and the operating
point from the same 25 ms optran transient. The swing is the lowest and the
highest voltage on out over the last 40 ms of a 60 ms run with 20 mVpp at
the electrodes, which asks 2 Vpp of the output. A development run at tt
with 10 mVpp left the high side still following the tone (0.877 V), so the
bench uses 20 mVpp. The LNA output (lna_out) is recorded in the same run.

The table gives the extremes of out and of lna_out under the 20 mVpp tone.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 8

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Supply
     - 1.20
     - 1.08
     - 1.32
     - V
   * - out, lowest
     - 0.038
     - 0.029
     - 0.055
     - V
   * - out, highest
     - 1.200
     - 1.032
     - 1.167
     - V
   * - lna_out, lowest
     - 0.011
     - 0.007
     - 0.022
     - V
   * - lna_out, highest
     - 1.180
     - 1.080
     - 1.164
     - V

These are the limits of a clipped tone, not a range of linear operation.
At the bottom the driver stops 23 mV to 33 mV above lna_out. At the top out
reaches the supply at tt, stays 48 mV below lna_out at slow_cold and follows
it at fast_hot.

The 1 % point is the input amplitude at which the THD of out reaches 1 %.
THD is read by measure/thd.py over the last four periods of each 60 ms run,
with VREF subtracted and harmonics 2 to 9. Each corner takes six runs. The
first is the 20 mVpp tone above and the second is 2.5 mVpp, the
specification's THD level, which bracket 1 %. The third is the clipping
onset that the first run predicts from its nearer extreme at 40 dB of gain
(the low side at every corner). Three regula
falsi steps with the Illinois rule on ln(THD) follow, and the 1 % point is
interpolated in ln(THD) between the last two bracketing runs.

The table gives every run of the search and the result.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Run
     - tt input
     - tt THD
     - slow_cold input
     - slow_cold THD
     - fast_hot input
     - fast_hot THD
   * - 1
     - 20
     - 30.0
     - 20
     - 34.6
     - 20
     - 30.0
   * - 2
     - 2.5
     - 0.0137
     - 2.5
     - 0.0189
     - 2.5
     - 0.0500
   * - 3
     - 6.640
     - 11.79
     - 6.814
     - 27.27
     - 6.298
     - 1.662
   * - 4
     - 5.128
     - 0.304
     - 4.854
     - 0.0924
     - 5.748
     - 0.988
   * - 5
     - 5.620
     - 0.803
     - 5.675
     - 0.734
     - 5.761
     - 1.0002
   * - 6
     - 5.774
     - 1.094
     - 5.854
     - 1.170
     - 5.760
     - 1.0001
   * - 1 % point
     - 5.73
     -
     - 5.79
     -
     - 5.76
     -

Inputs are in mVpp and THD in percent. THD reaches 1 % at 5.73 mVpp to
5.79 mVpp of input, which is about 570 mVpp at the output. The THD at
2.5 mVpp agrees with the thd bench of the sign-off of commit b521ebb
(datasheet, section 4) to the digits given there.

5. OTA sizing
=============

Both OTAs follow the zero-systematic-offset rule W6/(2 W3) = W7/W5 =
I2/I1, which puts xm6 at the gm/ID of the mirror xm3 and xm7 at the gm/ID
of the tail xm5 (datasheet, section 7). The ota_sizing bench checks this
at the operating point. Each OTA sits alone in unity gain with its own
sasexg_bias on vbp, its non-inverting input at VREF through 10 kOhm, and,
for the LNA OTA, hold low. Both are schematic cells here. The LNA OTA is
drawn, but extracted capacitance does not move a DC operating point. The
offset is the output minus the input with no mismatch. gm and ID are the
kit model's own values for each device.

The table gives the LNA OTA (sasexg_lna_ota).

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 8

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Systematic offset
     - -0.013
     - 0.009
     - -0.076
     - mV
   * - gm1
     - 62.5
     - 54.5
     - 70.8
     - uS
   * - gm3
     - 34.1
     - 31.6
     - 35.8
     - uS
   * - gm1/gm3
     - 1.83
     - 1.73
     - 1.98
     -
   * - gm/ID of xm1
     - 25.4
     - 28.0
     - 22.0
     - S/A
   * - gm/ID of xm3
     - 13.9
     - 16.2
     - 11.1
     - S/A
   * - gm/ID of xm5
     - 19.8
     - 22.3
     - 16.9
     - S/A
   * - gm/ID of xm6
     - 13.8
     - 16.0
     - 11.1
     - S/A
   * - gm/ID of xm7
     - 19.9
     - 22.5
     - 16.9
     - S/A
   * - I1 (xm5)
     - 4.92
     - 3.90
     - 6.45
     - uA
   * - I2 (xm7)
     - 2.00
     - 1.62
     - 2.60
     - uA
   * - I2/I1
     - 0.408
     - 0.416
     - 0.403
     -

The table gives the driver (sasexg_driver).

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 8

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Systematic offset
     - -0.052
     - -0.006
     - -0.110
     - mV
   * - gm1
     - 28.6
     - 25.6
     - 31.9
     - uS
   * - gm3
     - 18.0
     - 16.6
     - 19.3
     - uS
   * - gm1/gm3
     - 1.59
     - 1.54
     - 1.66
     -
   * - gm/ID of xm1
     - 28.9
     - 32.3
     - 24.7
     - S/A
   * - gm/ID of xm3
     - 18.2
     - 20.9
     - 14.9
     - S/A
   * - gm/ID of xm5
     - 19.9
     - 22.4
     - 16.9
     - S/A
   * - gm/ID of xm6
     - 18.1
     - 20.8
     - 14.9
     - S/A
   * - gm/ID of xm7
     - 19.9
     - 22.5
     - 16.9
     - S/A
   * - I1 (xm5)
     - 1.98
     - 1.59
     - 2.58
     - uA
   * - I2 (xm7)
     - 8.02
     - 6.48
     - 10.41
     - uA
   * - I2/I1
     - 4.05
     - 4.09
     - 4.03
     -

I2/I1 is the ratio of the two printed currents. In both OTAs the gm/ID of
xm6 is within 1.5 % of that of xm3, and that of xm7 within 1 % of that of
xm5, at every corner. The systematic offset stays within 0.11 mV.

6. Run record
=============

The table gives the user CPU time of each run of ``make datasheet``, as GNU
time reported it for the whole ``signoff sim`` command. The whole target
took 22 min 50 s of user time and 23 min of wall time.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 8

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - psrr
     - 36.4
     - 48.1
     - 30.4
     - s
   * - slew
     - 10.1
     - 8.5
     - 6.2
     - s
   * - swing
     - 419
     - 431
     - 377
     - s
   * - ota_sizing
     - 1.2
     - 1.2
     - 1.0
     - s

Nothing failed in this run. After it, the swing deck was changed to stop
ngspice with exit code 1 when the first two runs do not bracket 1 %, where
it had only left the 1 % point out. The changed deck was run again at tt
alone and gave the same figures (399 s of user time). It was not run again
at slow_cold or fast_hot.

The following was not run or is not covered:

- No bench was run with mismatch samples or at the crossings of the proof
  range.
- PSRR covers vdd only. VREF is an ideal source in every bench.
- In the slew bench vbp feeds the driver alone. In the channel the same
  line also carries the LNA OTA and the restore block.
- The 1 % point rests on six runs per corner. Its bracket at the end was
  0.15 mVpp wide at tt, 0.18 mVpp at slow_cold and 0.013 mVpp at fast_hot.
- The swing bench calls measure/thd.py from inside ngspice, which lowercases
  that command. It therefore needs a checkout path without capitals.
