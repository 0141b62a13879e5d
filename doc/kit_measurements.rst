======================================
sasexg Kit Measurements Before Sizing
======================================

1. Purpose
==========

Five small decks under ``kit/`` were run once, outside CI, on the IHP SG13G2
models of this machine before the LNA and its feedback network were sized.
Each is run by ``tools/kitrun.sh kit/DECK.sp CORNER``, which loads the same
model sections as the sign-off tool, or all at once by ``make kit``. Every
figure below is from those runs (schematic level, single devices).

2. Flicker noise of the input device
====================================

One sg13_hv_pmos of the LNA pair (w=3600u, l=0.6u, ng=180, 2160 um^2) at
2.5 uA with its well on the source, input-referred by ``.noise``
(``kit/hv_pmos_flicker.sp``). The density is fitted as K/f^alpha between
1 Hz and 10 Hz, and K is given times the gate area.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm/ID (S/A)
     - Cgg (pF)
     - alpha
     - K x area (V^2 um^2)
   * - tt
     - 25.4
     - 3.12
     - 1.147
     - 5.22e-10
   * - slow_cold
     - 28.0
     - 3.02
     - 1.148
     - 5.11e-10
   * - fast_hot
     - 21.9
     - 3.28
     - 1.146
     - 5.54e-10

With both pair devices, a noise gain of (Cin + Cf + Cp)/Cin and the band of
1 Hz to 1 kHz, the 2.0 uVrms flicker line of the noise budget needs about
1380 um^2 a device at tt and 1500 um^2 at fast_hot for l=0.6u. The pair is
2160 um^2 a device, which predicts 1.7 uVrms at tt and 1.8 uVrms at
fast_hot. The larger area was chosen for the pair's Vsg, not for noise
(Design Failure Notes, note 2.1).

3. Gate current on the input nodes
==================================

The same device with its gate at VREF (``kit/hv_pmos_gate.sp``) carries no
gate current at tt or fast_hot: the source current of the gate bias and the
model's igs + igd + igb both read exactly 0 fA. The sg13_hv_pmos model has
its tunnelling coefficients at zero. The other devices on an input node are
the pseudo-resistor stack, whose junctions face a well at VREF, and
capacitors, so the DC current into each input node is the stack's own.

4. Pseudo-resistor element and stack
====================================

One element is two sg13_hv_pmos of 1/10 um back to back, gate and source on
the middle node, wells at VREF (``kit/pseudores_element.sp``). Each point of
the I-V is its own operating point. The table gives the current at the
element's terminal against VREF.

.. list-table::
   :header-rows: 1

   * - Bias (mV)
     - tt (fA)
     - slow_cold (fA)
     - fast_hot (fA)
   * - -200
     - -0.86
     - -0.148
     - -54
   * - -100
     - -0.74
     - -0.079
     - -49
   * - -50
     - -0.57
     - -0.043
     - -37
   * - +50
     - 1.24
     - 0.062
     - 76
   * - +100
     - 3.47
     - 0.164
     - 204
   * - +200
     - 19.3
     - 0.834
     - 973

The zero-bias resistance of one element is 55 TOhm at tt, 1040 TOhm at
slow_cold and 0.88 TOhm at fast_hot. Above zero bias the drain junction
towards the well starts to conduct, so the element is not symmetric. The
deck first ran with abstol=1e-18, and then its slow_cold point converged
only by ngspice's transient fallback; at the default abstol all three
corners converge and the tt and fast_hot figures do not change. With four
elements in series (``kit/pseudores_stack.sp``) the stack reads 143 TOhm at
tt and 1.86 TOhm at fast_hot, above the 1.8 TOhm that the lower band edge
needs with Cf at its bcs value, so N = 4. A stack of three or more
elements has no converged operating point at slow_cold (Design Failure
Notes, note 4.3).

5. Poly resistor noise
======================

A 100-square rppd (w=1u, l=100u) reads 25.76 kOhm and 20.66 nV/rtHz at
27 C, exactly sqrt(4kTR) (``kit/rppd_noise.sp``). The kit's poly resistor
is noisy in ngspice.

6. Input nodes against abstol
=============================

The whole channel at rest (``kit/input_abstol.sp``, run with
``tools/kitrun.sh kit/input_abstol.sp tt`` on commit 628e728, schematic,
with the restore switches in the isolated p-well at VREF) gives V(input) - VREF of
+0.035 mV and +0.022 mV for the positive and negative inputs, both with
abstol at its default and at 1e-16. The values do not move. (Before the
restore path existed the same deck gave -0.745 mV and -0.758 mV.)

7. Settling element of the restore
==================================

One settling element (sg13_hv_nmos, w=0.5u, l=8u) against its replica of
twelve units (w=0.5u, l=2u each, diode connected, source and body at
VREF) fed with 1.2 nA gives the resistances and saturation currents below
(``kit/settling_element.sp``, ``make kit`` on commit 3a888f8). The
saturation current is taken with 0.3 V across the element.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Resistance at Vds = 0 (GOhm)
     - 0.86
     - 0.84
     - 0.91
   * - Saturation current (pA)
     - 29
     - 27
     - 32

8. Stack current with the loop open
===================================

With the LNA output at a rail the feedback stack carries more than its
zero-bias current. ``kit/pseudores_stack.sp`` (commit 3a888f8) gives the
current through one stack of four elements with 0.4 V and -0.3 V across
it. At slow_cold Newton's method does not converge for the stack (Design
Failure Notes, note 4.3) and the deck gives no figure.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14

   * - Figure
     - tt
     - fast_hot
   * - Zero-bias resistance (TOhm)
     - 143
     - 1.86
   * - Current at +0.4 V (fA)
     - 746
     - 33400
   * - Current at -0.3 V (fA)
     - 0.52
     - 37.7

9. Element-gate pull-down and inner-node reset
==============================================

``kit/restore_leakage.sp`` (``make kit``) gives the
current of the element-gate pull-down xed while it is off across the
replica's gate (Vgs = 0, Vds = 0.55 V), in thin and in thick oxide, and
the conductance of the stacks' inner-node reset switch while restoring
(gate at 0 V, source at VREF, 10 mV across) and its current when released
(gate at VDD, 0.2 V across). The replica carries about 1.2 nA, so the
thin-oxide pull-down takes most of it at fast_hot; the thick-oxide one is
what sasexg_lna uses. At 0.35 nS the reset empties an inner node of
30 fF with a time constant of about 90 us at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Thin-oxide pull-down, off (pA)
     - 64
     - 3.1
     - 1369
   * - Thick-oxide pull-down, off (pA)
     - 0.0016
     - 0.00004
     - 0.13
   * - Reset switch on (nS)
     - 10.7
     - 0.35
     - 314
   * - Reset switch off (fA)
     - 2e-6
     - 4e-8
     - 3e-4
