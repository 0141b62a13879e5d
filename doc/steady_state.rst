=============================================
sasexg Pseudo-Resistor Steady State
=============================================

1. The element
==============

Each OTA input is held by one pseudo-resistor (sasexg_pseudores), the same
cell on both sides: terminal a on the input node (gn or gp), terminal b on
the driven node (fb, which is the LNA output, or VREF). Its conduction path
is one sg13_hv_pmos of 0.5 um by 40 um whose gate and well both sit on node
w. w is driven by a unity buffer from d, the midpoint of a and b taken by
two MIM capacitors of 8 um by 8 um. The DC of d comes from two feeds that
are mirror images of each other (one tied to the midpoint, one to b), so
their currents into d cancel whenever d sits halfway between VREF and b.
With gate and well at the midpoint the element conducts as sinh(v/2UT), an
odd function, and a symmetric swing passes no net current.

Because that law also gives megaohms with the output on a rail, an NMOS
switch in series on side b opens the element while the restore runs, and
the restore's own settling elements (unchanged) settle the loop. The
divider puts about 48 fF across Cf, so Cf is drawn at 10 um (152 fF).

The table gives the zero-bias resistance of the cell and the lower band
edge that it sets with Cf and its divider share (200 fF). Figures are from
the element bench, schematic cell.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - R at zero bias (TOhm)
     - 1/(2 pi R 200 fF)
   * - tt
     - 150
     - 5.3 mHz
   * - slow_cold
     - 548
     - 1.5 mHz
   * - fast_hot
     - 3.0
     - 0.27 Hz

2. Element bench
================

benches/element.sp holds one pseudo-resistor in a fixture. Terminal a is
still, like gn. Terminal b carries an offset and a sine of 125 mV or 150 mV
at 1 Hz, 100 Hz or 1 kHz. From the DC solution at zero offset (the offset
ramps in over the first period), the current into a is averaged over the
third period, and a secant search finds the offset that zeroes it: the
output shift that the channel settles to under that tone. The first secant,
over 10 mV, gives the element's large-signal resistance, which turns a
current error into an offset error. Each case is repeated at the offset
found with half the step and a tenfold tighter abstol, and the bench prints
the change of current times that resistance (repeat_gap_mv) and the change
between the second and third periods (period_drift_mv). The post script
measure/element.py prints the worst case.

The bench runs with gear steps of a 3200th of a period, abstol 1e-16 A
(1e-17 A at slow_cold, where 10 mV moves about 25 aA) and gmin 1e-18 S.
Three measures make femtoampere averages trustworthy:

* The fixture's ground is the quiet terminal. The kit's cap_cmim holds a
  55 mOhm series resistor, and the current through it is resolved only to
  about 1 fA on a node at 0.37 V in double precision. With a at 0 V an
  ideal midpoint drive gives 0.27 mV, against 16.5 mV with a at VREF.
* The offset ramps in over the first period. Solved at once with an offset,
  Newton found a second, false DC state at slow_cold (w 92 mV above the
  terminals, 48 pA into a) at offsets as small as 0.3 mV.
* The control lines of the cell are tied to the supplies in the netlist.
  Voltage sources on them failed with timestep too small at abstol 1e-17 A.

The cell's well is joined to the substrate by the kit's deep n-well diode
over 4 um by 6 um, because extraction leaves the well junction out.

3. Records on the stack of commit 69e1fd1
=========================================

The channel of commit 69e1fd1 used a stack of four diode-connected
sg13_hv_pmos pairs with their wells on VREF. The thd bench's tone and a
full-swing tone were held for 7.5 s at fast_hot (make steady, extracted
core, working tree on commit 69e1fd1 with the circuit unchanged). The
output DC settled within 0.3 mV over the last 2 s.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - Tone
     - Output shift
     - Output min
     - Output max
     - THD, last 10 periods
   * - 2.5 mVpp, 100 Hz
     - -59.0 mV
     - 0.187 V
     - 0.435 V
     - 0.043 %
   * - 3 mVpp, 100 Hz
     - -62.0 mV
     - 0.160 V
     - 0.457 V
     - 0.156 %

The element bench with that stack, held for 400 periods (4 s) at fast_hot
with 125 mV at 100 Hz, passed 16.8 fA toward the quiet end at zero offset
and needed -77 mV of offset to pass none (fixture of the schematic stack,
hand run of the bench on that cell). That is 18 mV more than make steady
shows; the stack's inner nodes had not settled in 4 s, and the run was not
extended. Three periods from the DC solution, as the bench runs in CI,
give no steady figure for that stack, because its inner nodes move for
seconds to hours: the worst cases read -342 mV, -302 mV and -251 mV at
fast_hot, tt and slow_cold, with the average changing by up to 21 mV
(period_drift_mv) from the second period to the third (hand runs of the
bench on that cell).

4. Attempts
===========

The row element_shift (at most 10 mV at every corner) took three attempts.
Figures are from the element bench on the schematic cell, worst of its six
cases, unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - No.
     - Element
     - Result
     - Outcome
   * - 1
     - Gate and well bootstrapped by MIM capacitors from a and b, each fed
       from VREF or a gate line through a device (the plan's structure).
     - tt 8.1 mV; fast_hot 236 mV at 1 Hz. The well's junction to the
       substrate leaks about 0.1 pA at 70 C, the well sank 0.18 V below the
       terminals and each terminal fed it 82 fA through its forward-biased
       junction.
     - Withdrawn.
   * - 2
     - Buffered midpoint as in section 1, with a settling device in the
       same well whose gate is charged while held and floats on a capacitor
       to w while the loop settles.
     - 4.0 mV, 2.5 mV and 1.8 mV at fast_hot, tt and slow_cold. In the
       channel the settling loop oscillated between the rails (restore bench
       at fast_hot, schematic: 230 mV from VREF after the power-on release),
       and the extracted core gave 28.6 dB at tt.
     - Withdrawn; the element conducts as sinh(v/2UT), megaohms with the
       output on a rail, which makes the settling loop a unity-gain
       resistive loop.
   * - 3
     - Buffered midpoint with the series switch of section 1, and the
       restore's separate settling elements as before.
     - 1.45 mV, 1.35 mV and 5.07 mV at fast_hot, tt and slow_cold.
     - Stands.

The review of the changed plan and its cases are in the Design Review
Table, section 4.

5. Steady state of the channel
===============================

make steady holds the thd bench's tone, and a full-swing tone, for 7.5 s
at fast_hot, where the feedback path's time constant is shortest (about
0.5 s with the lower edge of 0.30 Hz), and reads the last ten periods. The
table gives two runs with the element of section 1: on the extracted core
(working tree of commit 44408a0 with its circuit and drawn core, cshunt of
10 aF), and on the schematic core (a copy of the working tree before that
commit with the same cells). The shift includes the output's
own offset from VREF, which the loop stores at the release; from 0.6 s to
7.5 s it moved by less than 0.2 mV on the extracted core and 0.3 mV on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 14

   * - Tone
     - Core
     - Output shift
     - Output min
     - Output max
     - THD, last 10 periods
   * - 2.5 mVpp, 100 Hz
     - extracted
     - 0.84 mV
     - 0.247 V
     - 0.494 V
     - 0.024 %
   * - 3 mVpp, 100 Hz
     - extracted
     - 0.75 mV
     - 0.222 V
     - 0.519 V
     - 0.035 %
   * - 2.5 mVpp, 100 Hz
     - schematic
     - 2.49 mV
     - 0.251 V
     - 0.494 V
     - 0.095 %
   * - 3 mVpp, 100 Hz
     - schematic
     - 3.03 mV
     - 0.228 V
     - 0.519 V
     - 0.125 %

The element bench predicts 0.49 mV and 0.34 mV for these tones at
fast_hot, and make steady shows no shift that builds over the run beyond
the stored offset, so the two agree within the 0.2 mV that the extracted
run moved. With the stack of the earlier cut the same tones settled 59.0 mV
and 62.0 mV below VREF (section 3).
