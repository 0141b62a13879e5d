=================================================
sasexg Biopotential Front End, Preliminary Data
=================================================

1. Description
==============

sasexg is a single-channel front end for ECG and EMG electrodes on IHP
SG13G2, running from the 1.2 V core supply. A capacitively coupled LNA
with 40 dB of gain (Cin = 100 Cf) takes the two electrodes, a constant-gm
reference biases every block from one PMOS gate line (vbp), and a
unity-gain buffer drives a 5 pF ADC sampling capacitor. A two-phase
restore, started at power-up and by the rst pin, first clamps the LNA at
VREF and then lets its loop settle to the OTA offset alone, so, with no
differential signal on the electrodes at the release, the output starts
within a few millivolts of VREF. A differential signal present at the
release is stored like electrode offset, so the output then does not start
near VREF but swings about VREF minus 100 times that signal, until the
lower band edge removes the offset. The channel has no digital logic:
rst drives a transistor-level timer, so the channel has no logic bench,
reset test or OpenROAD flow.

The LNA core (OTA, capacitor array, pseudo-resistors and restore devices)
is drawn, and every channel figure below comes from simulations of its
extracted layout (capacitance only) with the reference, the restore block
and the driver as schematics. Figures are from the sign-off inside
``.ci/run`` on a clean clone of commit 60fac8f unless stated. A real-number
SystemVerilog model of the channel, with its parameters taken from
simulations of the blocks at each corner, runs in Icarus Verilog and
Verilator (section 8).

2. Pins
=======

The table lists the pins of the top cell, sasexg_channel.

.. list-table::
   :header-rows: 1
   :widths: 10 10 60

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - Core supply, 1.08 V to 1.32 V
   * - vss
     - supply
     - Ground and substrate
   * - inp
     - analog in
     - Positive electrode, AC coupled through 20 pF
   * - inn
     - analog in
     - Negative electrode, AC coupled through 20 pF
   * - vref
     - analog in
     - Reference of the LNA inputs and output, 0.37 V, supplied by the system
   * - out
     - analog out
     - Buffered output to the ADC, VREF plus 100 times the input
   * - rst
     - digital in
     - High for at least 10 us restarts the restore; low in normal use

3. Operating conditions
=======================

The channel is specified and simulated under these conditions.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Condition
     - Value
     - Unit
   * - Supply voltage
     - 1.08 to 1.32
     - V
   * - Temperature
     - 0 to 70
     - C
   * - VREF
     - 0.37
     - V
   * - Electrode source resistance, each
     - 10
     - kOhm
   * - Differential electrode offset, DC
     - up to 300
     - mV
   * - Mains common mode at the electrodes
     - up to 100
     - mVpp
   * - Load on out
     - 5
     - pF

The corners are tt (tt models, 1.2 V, 27 C), slow_cold (ss, wcs passives,
1.08 V, 0 C) and fast_hot (ff, bcs passives, 1.32 V, 70 C).

4. Electrical characteristics
=============================

The table gives the figures at the three corners, on the extracted LNA
core. CMRR and the mismatch rows are the worst of 30 fixed-seed samples at
tt.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 16 8

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Limit
     - Unit
   * - Midband gain at 100 Hz
     - 39.97
     - 40.00
     - 39.90
     - 39.5 to 40.5
     - dB
   * - Lower -3 dB edge
     - 0.00626
     - 0.00216
     - 0.305
     - at most 1
     - Hz
   * - Upper -3 dB edge
     - 9968
     - 7963
     - 12380
     - at least 1000
     - Hz
   * - Input noise, 1 Hz to 1 kHz
     - 2.29
     - 2.23
     - 2.75
     - at most 5
     - uVrms
   * - CMRR at 50 Hz, worst of 30 samples
     - 79.5
     -
     -
     - at least 70
     - dB
   * - THD, 2.5 mVpp at 100 Hz
     - 0.012
     - 0.013
     - 0.024
     - at most 1
     - %
   * - THD, worst of 30 samples, under 100 mVpp of mains common mode
     - 0.019
     -
     -
     - at most 1
     - %
   * - Supply current
     - 19.6
     -
     -
     - at most 30
     - uA
   * - Driver phase margin, 5 pF
     - 76.7
     - 80.2
     - 72.2
     - at least 55
     - deg
   * - LNA loop phase margin
     - 82.8
     - 83.8
     - 81.6
     - at least 55
     - deg
   * - Bias start-up after a 1 us ramp
     - 6.9
     - 9.3
     - 5.2
     - at most 100
     - us
   * - Channel gain in transient, tone under offset and 50 Hz common mode
     - 39.97
     - 40.00
     - 39.91
     - 39.5 to 40.5
     - dB
   * - Channel gain in transient, worst of 30 samples
     - 39.95
     -
     -
     - 39.5 to 40.5
     - dB
   * - Model gain at 100 Hz against the transistors
     - 0.0001
     - 0.0003
     - 0.0002
     - at most 0.3
     - dB

The stretch rows are met for noise (at most 3 uVrms) and missed for CMRR
(at least 90 dB, missed on 25 of the 30 samples). THD and the channel
gain are read over whole periods at the end of records that begin 25 ms
after power-on, once both restore phases have run; the thd bench's record
ends 85 ms after power-on and the channel bench's 75 ms. The pseudo-resistor's
own steady state under a tone, which builds over its time constant, is
given by the element bench and by make steady (section 4.1). The worst-sample THD
is read from the channel bench's record, which also carries the mains
common mode, over whole mains periods. The model's gain comes from the
tone of the channel bench through the model in Icarus and in Verilator,
whose records are identical (section 8).

The ac bench prints the headroom margins at the end of its operating
point. The table gives them with 85 mV of common mode on the LNA inputs
and the full output swing of plus or minus 150 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8

   * - Margin
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - LNA input pair, top (tail saturated)
     - 205
     - 0.6
     - 433
     - mV
   * - LNA input pair, bottom
     - 352
     - 432
     - 240
     - mV
   * - LNA output, low end
     - 42
     - 60
     - 11
     - mV
   * - LNA output, high end
     - 558
     - 450
     - 659
     - mV
   * - Driver input, top
     - 227
     - 59
     - 404
     - mV
   * - Driver input, bottom
     - 116
     - 139
     - 75
     - mV

The top margin of the LNA pair is thin at slow_cold. The common mode
that a release leaves on the inputs (restore bench, release at a mains
peak and at a zero crossing) is at most 79.7 mV at tt, below the 85 mV of
the table, but 88.8 mV at slow_cold and 86.9 mV at fast_hot, so at
slow_cold the pair's tail comes about 3.2 mV out of saturation at the
mains peak. The row restore_input_cm (at most 85 mV) is listed on
signoff/pending. Two attempts were withdrawn: settling elements that
conduct alike both ways made the output drift after each release (Design
Failure Notes, note 6.15), and a settling device inside each
pseudo-resistor made the settling loop oscillate (note 8.6).

4.1 Steady state and electrode drift
------------------------------------

Each pseudo-resistor conducts through one thick-oxide PMOS whose gate and
well follow the midpoint of its terminals, so it passes no net current
under a symmetric swing, and the output does not walk away from VREF
under a tone. The element bench finds the output offset at which the
element passes no net current under 125 mV and 150 mV at 1 Hz, 100 Hz and
1 kHz; the table gives the worst case at each corner, with the lower band
edge from the ac bench and the drift that each electrode tolerates. A
drift s on inn gives an output error of G s / (2 pi f_low), so the
output's 150 mV of swing allows s = 0.15 V x 2 pi f_low / 100. A drift on
inp moves gp, both OTA inputs and the output together, and returns with
101 R Cf, so the 85 mV of input common mode allows s = 0.085 V x 2 pi
f_low / 101. The recovery time constant of either input after a step is
that 101 R Cf.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 8

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Predicted output shift, worst of six tones (element bench)
     - 1.35
     - 5.07
     - 1.45
     - mV
   * - Element resistance at zero bias (element bench)
     - 150
     - 548
     - 3.0
     - TOhm
   * - Lower -3 dB edge (ac bench)
     - 0.00626
     - 0.00216
     - 0.305
     - Hz
   * - Tolerated drift on inn
     - 59
     - 20.3
     - 2870
     - uV/s
   * - Tolerated drift on inp
     - 33.1
     - 11.4
     - 1611
     - uV/s
   * - Input recovery time constant, 101 R Cf
     - 2570
     - 7449
     - 53
     - s

Held for 7.5 s at fast_hot (make steady, extracted core, working tree of
commit 44408a0), the thd bench's tone left the output 0.84 mV from VREF
with THD 0.024 %, and a 3 mVpp tone 0.75 mV with THD 0.035 %, the output
between 0.222 V and 0.519 V; the shift moved by less than 0.2 mV from
0.6 s to 7.5 s, in line with the element bench's 0.49 mV and 0.34 mV for
these tones (Pseudo-Resistor Steady State, section 5). The whole output
swing of plus or minus 150 mV thus stays inside the window of section 4,
which holds it with 10.8 mV to spare at the bottom at fast_hot. The stack
of the earlier cut settled 59.0 mV below VREF under the same tone
(Pseudo-Resistor Steady State, section 3). The element is not biased from
a current, so its lower edge still spans almost three decades over the
corners; an edge between 0.05 Hz and 0.5 Hz at every corner is not
reached, and it is no row.

5. Typical performance
======================

The figures in this section have no limit in the specification. Each
comes from its own bench at the three corners, run by ``make datasheet``
on the working tree on top of commit 3c039ee, with the pseudo-resistor
stack of the earlier cut; these benches have not run on the present
pseudo-resistor. The benches, their conditions and every run are in the
document Datasheet Figures Without Limits. PSRR, swing and the 1 % THD
point are from the channel with the extracted LNA core. The slew rate is
from the driver alone (schematic), because the channel's own band limits
any in-band signal to a small fraction of it.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 8

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - PSRR at 50 Hz, vdd to out
     - 100.0
     - 86.7
     - 115.3
     - dB
   * - PSRR at 1 kHz
     - 85.9
     - 77.9
     - 89.8
     - dB
   * - Slew rate at out into 5 pF, rising, 10 % to 90 %
     - 0.75
     - 0.57
     - 1.02
     - V/us
   * - Slew rate, falling, 10 % to 90 %
     - 0.83
     - 0.62
     - 1.15
     - V/us
   * - Slew limit min(I1/Cc, I2/(Cc + CL)) of the driver
     - 0.99
     - 0.72
     - 1.43
     - V/us
   * - Output swing, lowest out under a clipping tone
     - 0.038
     - 0.029
     - 0.055
     - V
   * - Output swing, highest out
     - 1.200
     - 1.032
     - 1.167
     - V
   * - Input at which THD reaches 1 %, 100 Hz
     - 5.73
     - 5.79
     - 5.76
     - mVpp

The swing figures are the extremes of a clipped 20 mVpp tone, not a range
of linear operation. THD reaches 1 % at about 570 mVpp at the output,
well beyond the VREF plus or minus 150 mV that the headroom margins of
section 4 hold. The measured slew rates are 72 % to 87 % of the limit
that the formula gives.

6. Restore and power-up
=======================

6.1 Operation
-------------

The restore has two phases. In the first (hold, about 1 ms) switches hold
both OTA inputs and the LNA output at VREF, and the OTA's second stage is
off, so the output clamp sinks only the 2 uA of its current source. In
the second (about 8 ms at tt) two matched settling elements of about
0.9 GOhm, thick-oxide NMOS biased from a replica of 1.2 nA, return the
positive input to VREF and the negative input to fb. The loop then
settles to the OTA offset alone with a time constant R Cf, and mains
common mode reaches both inputs alike. At the release the elements are
turned off with their gates at ground. Every thick-oxide NMOS on the input
nodes sits in one isolated p-well tied to VREF, so their junctions add no
leakage. Through both phases a thick-oxide switch in each pseudo-resistor
opens its conduction path on the driven side and a second one holds its
midpoint node at VREF, because the element conducts as sinh(v/2UT) and,
with the output on a rail, would turn the settling loop into a resistive
unity-gain loop that oscillates (Design Failure Notes, notes 8.6 and 8.7).
At the release both close and open again together.

The first phase starts only when a ready detector finds that the
reference runs and that the supply leaves a replica of the LNA input
stage (a vbp tail into a thick-oxide PMOS whose gate is 80 mV above
VREF) saturated. A supply drop below the falling threshold, or a pulse on
rst, starts the restore again from its first phase.

6.2 Figures
-----------

The table gives the restore figures (restore bench, supply ramp of 1 us
unless stated; timing, threshold and ramps benches; LNA core extracted),
with no differential input on the electrodes: the mains common mode of the
release rows reaches both inputs alike and is not stored.

.. list-table::
   :header-rows: 1
   :widths: 36 10 10 10 14 8

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Limit
     - Unit
   * - Release after the end of a 1 us ramp
     - 9136
     - 10691
     - 7393
     - at least 200
     - us
   * - Release after the end of a 1 ms ramp
     - 8857
     - 10575
     - 6969
     - at least 200
     - us
   * - Release after a 1 us ramp, worst of 30 samples (restore block)
     - 8502
     -
     -
     - at least 200
     - us
   * - Settling phase
     - 8.09
     - 9.47
     - 6.55
     - 3 to 20
     - ms
   * - LNA output from VREF, 1 ms after release at a mains peak or zero crossing
     - 1.23
     - 1.15
     - 1.20
     - at most 50
     - mV
   * - Driver output from VREF, same
     - 1.18
     - 1.15
     - 1.09
     - at most 50
     - mV
   * - LNA output from VREF after a reversal and rst
     - 1.17
     - 1.19
     - 1.04
     - at most 50
     - mV
   * - LNA output from VREF after power-up, worst of 30 samples
     - 1.62
     -
     -
     - at most 50
     - mV
   * - Driver output from VREF after power-up, worst of 30 samples
     - 4.30
     -
     -
     - at most 50
     - mV
   * - Input common mode after a release at a mains peak or zero crossing
     - 79.7
     - 88.8
     - 86.9
     - at most 85
     - mV
   * - LNA output from VREF 20 ms after ramps of 1 us to 100 ms, worst (tt without its 100 ms ramp, whose run stops)
     - 1.23
     - 1.44
     - 1.11
     - at most 50
     - mV
   * - LNA output from VREF 20 ms after a 100 us drop to zero or dip to 0.6 V
     - 1.21
     - 1.15
     - 1.11
     - at most 50
     - mV
   * - Restore released again after a 100 us drop to zero or dip to 0.6 V, least
     - 8.66
     - 10.14
     - 7.13
     - at least 0.2
     - ms
   * - Ready threshold, rising
     - 0.88
     - 0.97
     - 0.76
     - at most 1.08
     - V
   * - Ready threshold, rising, worst of 30 samples at slow_cold
     -
     - 0.986
     -
     - at most 1.08
     - V
   * - Ready hysteresis
     - 48
     - 44
     - 54
     - at least 20
     - mV
   * - LNA loop phase margin in the settling phase
     - 83.7
     - 79.3
     - 72.8
     - at least 55
     - deg

On a 100 ms ramp the ready threshold is crossed well before the ramp
ends, at about 0.81 V at fast_hot, and the release comes before the
supply is up. The OTA offset that the restore stored then moves with the
supply, which is why the 100 ms ramp gives the largest output error at
slow_cold (1.44 mV). The 100 ms ramp at tt stops in ngspice at 73 ms, as
the loop takes the LNA output from the rising supply (signoff/pending).

6.3 Overload and rst
--------------------

The pseudo-resistor has no floating inner node: its midpoint is a
capacitive divider held at VREF through the restore and driven by a
buffer otherwise, so rst leaves no charge inside it. ``make overload``
(60 s of electrode reversal, then rst) was last run on the stack of commit
b521ebb, where the output came back within 2.1 mV of VREF for 100 s after
the release; it has not been run on the present element. Note that during
an overload without rst the element sees the whole output excursion and
conducts at megaohms, so the loop is not the one of normal use until the
output is back in range.

Without rst, a 300 mV step on one electrode drives the output to a rail.
Near zero bias each input node settles with the element's resistance times
the whole input capacitance, about 101 times the R Cf that sets the lower
band edge: from the lower edges of section 4.1, about 43 min, 2.1 h and
1 min at tt, slow_cold and fast_hot. These are small-signal estimates. With the output on a rail the
element conducts far harder and the recovery is faster, but no transient
of it has run: ``make recovery`` holds the bench, whose earlier runs
stopped in ngspice, and the model does not carry the element's
large-signal current yet (signoff/pending, recovery_runs and
model_element).

Application note: pulse rst after every out-of-range output, for example
after an electrode is connected or reversed, and after a defibrillation
or motion overload. A release on rst stores the electrodes' difference at
that instant as well, exactly as it stores their DC offset: a release
during an ECG or EMG wave leaves the output offset by 100 times the input
at that instant, and the offset decays with the time constant
1/(2 pi f_low) of the lower band edge of section 4.1.

7. OTA sizing
=============

Both OTAs are two-stage Miller amplifiers sized for zero systematic
offset, W6/(2 W3) = W7/W5 = I2/I1. In gm/ID terms the rule places xm6 at
the current density and gm/ID of the mirror xm3, so the first-stage
output rests at the mirror's gate voltage, and xm7 at the density of the
tail xm5. The LNA's input pair is in deep weak inversion, which makes gm1
as large as its current allows and keeps the load's share of the noise
small. The table gives the ratios as drawn.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 14

   * - OTA
     - W6/(2 W3)
     - W7/W5
     - I2/I1
     - gm/ID of pair, mirror
     - gm1/gm3
   * - LNA
     - 64/160 = 0.4
     - 20/50 = 0.4
     - 2/5 = 0.4
     - 25, 14 S/A
     - 1.8
   * - Driver
     - 16/4 = 4
     - 80/20 = 4
     - 8/2 = 4
     - 29, 18 S/A
     - 1.6

The ota_sizing bench measures each OTA alone in unity gain at VREF, with
its own reference and no mismatch (schematic cells, ``make datasheet`` on
the working tree on top of commit 3c039ee). The table gives the
systematic offset and gm1/gm3 at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 8

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - LNA OTA, systematic offset
     - -0.013
     - 0.009
     - -0.076
     - mV
   * - LNA OTA, gm1/gm3
     - 1.83
     - 1.73
     - 1.98
     -
   * - LNA OTA, gm/ID of xm1, xm3
     - 25.4, 13.9
     - 28.0, 16.2
     - 22.0, 11.1
     - S/A
   * - Driver, systematic offset
     - -0.052
     - -0.006
     - -0.110
     - mV
   * - Driver, gm1/gm3
     - 1.59
     - 1.54
     - 1.66
     -
   * - Driver, gm/ID of xm1, xm3
     - 28.9, 18.2
     - 32.3, 20.9
     - 24.7, 14.9
     - S/A

In both OTAs the gm/ID of xm6 is within 1.5 % of that of xm3 and the
gm/ID of xm7 within 1 % of that of xm5 at every corner, which is what
holds the systematic offset within 0.11 mV.

8. Behavioural model
====================

8.1 Structure
-------------

The model (model/sasexg_channel.sv) steps once a clock, 10 us in every
run here, and keeps the charge on the two OTA input nodes as its state,
referred to Cf. With G = Cin/Cf, c = (Cin + Cf + Cp)/Cf, the element time
constant tau = R Cf = 1/(2 pi f_low) and the output offset V_os, one step
evaluates, in this order:

- v_gp = (q_p + G v_inp + VREF) / c
- the loop holds gn at v_gp + V_os, which asks for
  out_0 = c (v_gp + V_os) - G (1 - r_cm) v_inn - q_n
- out follows out_0 through the upper-edge pole pair (f_0, Q), moves by at
  most SR per second and stays inside the output window
- v_gn = (q_n + G (1 - r_cm) v_inn + out) / c
- q_p and q_n lose (v_gp - VREF)/tau and (v_gn - out)/tau per second
  through the feedback elements.

In range this gives G times the differential input through a first-order
high-pass at f_low and the pole pair, and r_cm G of the common mode. When
the window or the slew limit holds out, gn leaves gp and only the
elements bring the inputs back, as in the circuit. The input-referred
noise, W + K/f^a, is added to inp. It is drawn from a 32-bit LCG with
Box-Muller (fixed seed) and shaped by 13 first-order sections from 10 mHz
to 10 kHz (model/sasexg_noise.sv). A high level on rst holds gp, gn and
out at VREF for the hold phase, then both elements settle with R_s Cf for
the settling phase, and the release leaves out at VREF + V_os. The model
starts from the DC solution of its first input sample.

8.2 Parameters
--------------

The model bench (model/bench.py, bench model of signoff/sasexg.toml) runs
at each corner. It simulates the channel with the extracted LNA core, the
restore block alone and the settling element, fits the parameters,
writes them as SystemVerilog localparams, and runs the model in both
simulators. The table gives where each parameter comes from.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Parameter
     - Source
   * - G
     - Transistor gain at 100 Hz, over the model's own high-pass and pole
       pair at 100 Hz
   * - f_low
     - -3 dB below the 100 Hz gain, AC from 10 uHz
   * - f_0, Q
     - Least-squares fit of 1/H from f_high/20 to 2 f_high
   * - Cin/(Cin + Cf + Cp)
     - v(gp)/v(inp) at 100 Hz
   * - r_cm
     - Common-mode over differential gain at 50 Hz, signed by its real part
   * - W, K, a
     - Fit of W + K/f^a to the input-referred noise density from 1 Hz to
       1 kHz, the exponent on a grid of 0.01
   * - V_os
     - out - VREF at the end of the 25 ms power-on transient
   * - SR
     - min(I1/Cc, I2/(Cc + CL)) of the LNA (CL = Cf) and of the driver
       (CL = 5 pF), the smaller. For the LNA, I1, I2, Cc and Cf come from
       replicas of the extracted core's devices and capacitors in a
       fixture, biased at the core's node voltages, because the drawn
       cell's devices are not probed
   * - Output window
     - Outputs at which xm6 or xm7 of either OTA, or the driver's pair or
       tail, leaves saturation
   * - Hold and settling phases
     - Timing bench deck (restore block alone)
   * - R_s
     - The settling element and its bias from the schematic, 1 mV across
       it

The table gives the parameters that the model bench took at each corner
(``signoff run --release`` of commit 6b67c33, extracted LNA core, with the
pseudo-resistor stack of the earlier cut). With the present element the
lower edge, the noise and the settling element's time constant differ;
section 4.1 and section 8.3 give their present values.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Gain at 100 Hz, transistors
     - 39.990
     - 40.019
     - 39.931
     - dB
   * - f_low
     - 0.0032
     - 0.00076
     - 0.107
     - Hz
   * - f_high
     - 9955
     - 7959
     - 12354
     - Hz
   * - Pole pair f_0, Q
     - 23127, 0.37
     - 20753, 0.34
     - 25230, 0.41
     - Hz, -
   * - White noise floor
     - 37.7
     - 37.4
     - 40.3
     - nV/rtHz
   * - Coloured noise at 1 Hz, exponent a
     - 947, 1.15
     - 902, 1.14
     - 1424, 1.28
     - nV/rtHz, -
   * - Noise from 1 Hz to 1 kHz, from the fitted density
     - 2.30
     - 2.24
     - 2.80
     - uVrms
   * - Common-mode rejection at 50 Hz, no mismatch
     - 80.3
     - 86.9
     - 77.6
     - dB
   * - Output offset V_os
     - 0.26
     - 0.34
     - -0.02
     - mV
   * - Slew limit, LNA (sets SR)
     - 0.24
     - 0.17
     - 0.34
     - V/us
   * - Slew limit, driver
     - 0.99
     - 0.72
     - 1.43
     - V/us
   * - Output window below VREF
     - 216
     - 234
     - 185
     - mV
   * - Output window above VREF
     - 403
     - 235
     - 580
     - mV
   * - Hold phase, settling phase
     - 1.04, 8.09
     - 1.22, 9.47
     - 0.84, 6.55
     - ms
   * - Settling element R_s Cf
     - 0.186
     - 0.252
     - 0.133
     - ms

The window is narrowest at slow_cold, where the driver's input pair sets
its top. The LNA sets the slew limit at every corner, through its 2 uA
second stage into about 8 pF.

8.3 Agreement
-------------

The model bench runs the tone of the channel bench (2.5 mVpp at 100 Hz on
300 mV of electrode offset, with 100 mVpp of 50 Hz common mode) through
the model for 0.3 s and fits the 100 Hz gain over the last ten mains
periods. The table gives the result in both simulators against the
transistors' AC gain at 100 Hz (same run; sign-off inside `.ci/run` of
commit 60fac8f).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 14 8

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
     - Unit
   * - Model gain at 100 Hz, Icarus and Verilator
     - 39.965
     - 39.999
     - 39.903
     -
     - dB
   * - Difference from the transistors
     - 0.0001
     - 0.0003
     - 0.0002
     - at most 0.3
     - dB
   * - Largest difference between the two simulators' records
     - 0
     - 0
     - 0
     - at most 1
     - uV
   * - Settling phase over R_s Cf
     - 57.5
     - 49.7
     - 64.9
     - at least 5
     -
   * - Largest difference of the model's transfer, 1 Hz to 1 kHz
     - 0.001
     - 0.001
     - 0.063
     -
     - dB

With the stack of the earlier cut the transistors' gain rose by 0.45 dB
near 1 Hz at fast_hot, because its inner nodes made its impedance fall
with frequency, and the model's single high-pass missed it by 0.48 dB
(Design Failure Notes, note 7.1). The present element has no such node,
and the model's transfer stays within 0.063 dB. The model's fitted noise integrates to within 1.3 % of
the noise bench's figure at every corner.

8.4 Synthetic ECG
-----------------

``make ecg`` applies a ten-second synthetic ECG (Gaussian P, Q, R, S and T
waves at 70 beats per minute, 1 mV R wave, fixed seed) to the model at
each corner in both simulators, under 300 mV of electrode offset and
100 mVpp of 50 Hz common mode. Its first second also runs through the
transistors at tt. The record, the measurements and every run are in the
document Synthetic ECG Runs (working tree on top of commit 3c039ee, with
the pseudo-resistor stack of the earlier cut; not run again on the
present element). The table gives the
figures after the first 2 s.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8

   * - Figure, model
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - R wave at out over 100 times the input's
     - 0.9992
     - 1.0026
     - 0.9914
     -
   * - 50 Hz residue referred to the input
     - 4.84
     - 2.27
     - 6.62
     - uV
   * - Output baseline from VREF
     - -0.28
     - 0.57
     - -5.70
     - mV

Both simulators give the same figures. At fast_hot the lower edge of
0.107 Hz lets the output settle to the ECG's mean within the record,
which puts the baseline 5.7 mV below VREF. Over the first second at tt the
transistors give an R ratio of 0.9988, a residue of 4.83 uV and a
baseline of 0.39 mV, against 0.9975, 5.10 uV and 0.60 mV for the model.
The transistors took 146 times the CPU time of the model in Icarus and
1913 times that in Verilator for that second.

8.5 Limits of the model
-----------------------

The feedback elements of the model are linear, with R taken from the
lower edge. The pseudo-resistor's large-signal current is not in the
model yet, so it gives neither the recovery from a 300 mV electrode step
nor the output shift under a long tone (signoff/pending, model_element).
Noise is input-referred only, and the offset is that of the nominal
circuit at each corner. Offset is untrimmed, so the model reports it and
no limit bounds it.

9. Curves
=========

The curves are drawn by ``tools/plot_datasheet.py`` from the raw files of
``signoff run --release`` of commit 6b67c33 (extracted LNA core, with the
pseudo-resistor stack of the earlier cut), by ``make plots`` after a
sign-off run; they have not been redrawn for the present element. The
layout picture is of the present drawn core.

.. image:: plots/gain.png

Gain from the electrodes to out at the three corners.

.. image:: plots/noise.png

Input-referred noise density, output noise over the 100 Hz gain.

.. image:: plots/thd.png

Harmonics of the 2.5 mVpp, 100 Hz tone at out, relative to the
fundamental, at the three corners (thd bench).

.. image:: plots/restore.png

Power-up with a 1 us ramp at tt and 100 mVpp of mains common mode whose
peak falls on the release, an electrode reversal at 32 ms and a pulse on
rst at 32.01 ms.

.. image:: plots/layout.png

The drawn LNA core, 365 um by 552 um: the capacitor array at the top, the
pseudo-resistor stacks and the restore devices below it, the input pair
with its guard ring, and the mirror and second stage at the bottom. Drawn
by ``tools/draw_layout.py`` (``make plots``) from the GDS that
``make layout`` builds.

.. image:: plots/ecg.png

The synthetic ECG of section 8.4 through the model at the three corners,
output from VREF against 100 times the input (``make ecg``).

10. Simulation notes
====================

The signal-path benches take their operating point from the end of a
25 ms transient with the supplies ramped in 1 us from every node at zero,
as at a power-on, through which both restore phases run and bring the
input network to VREF. At slow_cold
Newton's method finds no operating point for the teraohm input nodes
(Design Failure Notes, note 4.3), and the sign-off tool notes every bench
whose point came from a transient. That transient stops in ngspice on some
runs with the extracted core; the tolerances and step sizes with which the
sign-off's runs complete are in Design Failure Notes, note 6.8, and the
channel decks start it from zero without nodesets (note 4.10). One run,
the ramps bench's 100 ms ramp at tt, stops (signoff/pending).

Every run uses gmin=1e-18. At ngspice's default of 1e-12 S, a thousand
times the stacks' zero-bias conductance, the stacks' inner nodes ran to
about 0 V within seconds of a long transient (Design Failure Notes, note
6.12). The change also moved the figures that depend on the teraohm
nodes: the lower band edge and the input common mode after a release.
