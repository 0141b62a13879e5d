=========================
sasexg Design Review Table
=========================

1. Scope
========

The plan of the channel was broken down by working concrete cases through it
(headroom, range, stability, start-up and leakage at the worst corner, with
real loads). The table keeps each failing case, its severity, what was
changed, and the test or run that now covers it. Cases 5, 12 and 13 came
from a second reading of the plan, cases 14 to 18 from the first transistor
runs. Section 3 holds the cases against the first transistor cut and
against the changed plan of the restore path, power-up and layout.
Cases 38 to 42 came from a review of attempt 1 on the stored common mode
(settling elements as pairs with a bootstrapped twin, and a holdb pin),
given only the specification and the changed plan; its numbers came from
a one-node model of the input with the kit's devices. The attempt was
withdrawn (Design Failure Notes, note 6.15), so those cases stand against
a design that is not in the project.

2. Cases
========

The table lists the cases in the order they were found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A thin-oxide (sg13_lv) input pair of 1200 to 2700 um^2 carries about
       0.1 nA of gate current. The pseudo-resistors must carry it, their
       resistance collapses to gigaohms and the lower band edge moves to
       hundreds of hertz.
     - serious
     - Input pair and pseudo-resistors are sg13_hv_pmos, which has no gate
       tunnelling in the model.
     - ac bench prints ig_m1_fa and V(input) - VREF at every corner;
       kit note, section 3.
   * - 2
     - A stack sized for 10 TOhm at 27 C falls below 1 TOhm at fast_hot, so
       the lower edge passes 1 Hz with Cf at bcs.
     - serious
     - Stack of four sg13_hv_pmos elements, sized at fast_hot
       (1.86 TOhm). The ac sweep starts at 10 uHz.
     - passband_low at every corner; kit note, section 4.
   * - 3
     - The input-node current budget asked for 20 fA through 1.6 TOhm and
       10 mV of drop at once, which contradict each other.
     - serious
     - The DC current into each node is held to a quarter of the stack's
       zero-bias current n UT / R0.
     - ac bench prints V(input) - VREF.
   * - 4
     - With a 1000 us ramp the reference settles before the ramp ends, so
       "last exit minus ramp end" is negative or has no crossing.
     - serious
     - settle_us is the larger of zero and that difference.
     - startup row at both ramps; tests of measure/settle.py for a case
       that settles before and one that settles after the ramp end.
   * - 5
     - After power-up from zero supply the inverting LNA input starts near
       0 V, the LNA output is pinned at vdd for tens of seconds, and the
       driver's tail current, which sees its input at vdd, dies.
     - serious
     - Restore path: from power-up until a timer of about 2 ms releases, and
       again after a pulse on rst, switches hold both OTA inputs and the
       LNA output at VREF. The input switches sit in an isolated p-well at
       VREF, so their leakage is counted on the input nodes and is near
       zero.
     - startup bench measures both tails on the whole channel; restore
       bench and its rows (restore_release, restore_offset, restore_tail,
       rst_offset, rst_tail); make powerup.
   * - 6
     - M6 at 10 S/A leaves saturation at VREF - 150 mV, so no single VREF
       fits every corner.
     - minor
     - M3, M4 and M6 near 14 S/A, gm1/gm3 of 1.8, Vds,sat(M6) in the VREF
       conditions.
     - ac bench prints every headroom margin; thd at every corner.
   * - 7
     - VREF taken from slow_cold alone leaves the driver pair at the edge of
       saturation at fast_hot.
     - minor
     - VREF from the intersection of the windows of every corner and
       crossing (0.352 V to 0.396 V for the LNA, 0.325 V to 0.421 V for the
       driver); VREF = 0.37 V.
     - ac bench margins; Design Failure Notes, note 2.1.
   * - 8
     - A 300 mV electrode offset applied as a step clips the output for
       seconds.
     - minor
     - Offset is a DC value in every deck.
     - function rows; channel bench.
   * - 9
     - With sg13_lv the flicker area makes Cp 5.5 pF and the noise misses
       its budget.
     - minor
     - sg13_hv_pmos has a third of the gate capacitance per area; Cp is
       3.2 pF.
     - noise at every corner.
   * - 10
     - At 1 uA a device the pair and mirror give 1.45 uVrms of thermal
       noise against a line of 1.0.
     - minor
     - I1 = 5 uA, I2 = 2 uA in the LNA.
     - noise and supply_current rows.
   * - 11
     - The CMRR table missed the Cin mismatch term.
     - minor
     - Term added (budget 78 dB); the 90 dB stretch is not reachable with
       200 fF units.
     - cmrr over 30 fixed-seed samples.
   * - 12
     - Only a configuration of kind models exists, so gain, noise and CMRR
       would pass on the schematic although they are held on the extracted
       core; a drawn input-node asymmetry of 8 fF alone limits CMRR to
       69.6 dB.
     - serious
     - The core is drawn (layout/sasexg_lna.py). Its configuration
       signoff/sasexg_lna.toml of kind analog holds DRC, LVS and
       extraction, and the layout key in signoff/sasexg.toml makes every
       channel bench simulate the extracted core. The extracted input
       nodes differ by 0.48 fF.
     - signoff run of both configurations; case 22.
   * - 13
     - A pseudo-resistor well tied to its element's middle node floats on a
       teraohm node. Its substrate junction (about 1 fA at 27 C for a
       50 um^2 well with the kit's deep-NWell diode figures, 200 times more
       at 70 C) exceeds the element's saturation current and drags the
       input node towards ground.
     - serious
     - Every pseudo-resistor well is tied to VREF, a driven node. Its
       substrate diode loads only VREF and is not in the netlist.
     - ac bench V(input) - VREF; kit note, section 4.
   * - 14
     - The kit's cap_cmim has a 55 mOhm resistor in its plus lead. With the
       plus plate on the OTA input node, a hundred 18 S branches cancel in
       double precision and ngspice loses the node's DC value (it settled
       at 4 mV instead of 0.37 V).
     - serious (simulation)
     - The minus (bottom) plate of every array unit faces the OTA input
       node.
     - ac bench V(input) - VREF; Design Failure Notes, note 4.1.
   * - 15
     - The gate-drain overlap of the LNA pair (about 0.6 pF) couples stage1
       onto the floating positive input and acts like 8 fF across Cf, which
       costs 0.4 dB of gain (39.45 dB at fast_hot).
     - serious
     - Crossed neutralisation capacitors of the same size on both inputs.
     - gain and function rows at every corner.
   * - 16
     - At slow_cold a pseudo-resistor device conducts about 1e-17 S, and
       ngspice finds no operating point for the channel. Its transient
       fallback leaves the input nodes up to 175 mV from VREF, and every
       figure taken from that point is wrong.
     - serious (simulation)
     - The signal-path benches take their operating point from the end of
       a 25 ms transient through which both restore phases run; Design
       Failure Notes, notes 4.3 and 6.8. The ac bench prints
       V(input) - VREF at the end of that transient.
     - noise, thd, loop and ac rows at slow_cold.
   * - 17
     - The restore holds both OTA inputs and the LNA output at VREF. At the
       release the OTA offset comes back times 101 at the output: up to
       152 mV from VREF (sigma 73 mV) on 30 mismatch samples, which the
       pseudo-resistors remove only with an 80 s time constant.
     - serious
     - Two-phase restore (case 19); Design Failure Notes, notes 5.7 and
       6.1.
     - Rows restore_offset_mismatch and restore_out_offset_mismatch (cmrr
       bench, 30 samples).
   * - 18
     - With the restore latch in the channel, Newton's method fails on some
       mismatch samples and the fallback transient leaves the LNA
       saturated, so CMRR reads -68.8 dB.
     - serious (simulation)
     - The cmrr bench takes each sample's operating point from the end of
       a 25 ms transient; Design Failure Notes, notes 5.6 and 6.8.
     - cmrr over 30 fixed-seed samples (worst 76.8 dB at tt, schematic).

3. Restore, power-up and layout
===============================

The cases below were worked against the first transistor cut (its
netlists, waveforms and a sign-off on a clean clone) and against the
changed plan of the restore path, the power-up condition and the drawn
core. Cases 26 to 33 came from a review of the changed plan at the worst
corner, given only the specification and that plan. Figures are from
``signoff sim`` or ``signoff run`` of the commit that adds this section,
on the extracted core where a bench simulates the channel.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - A restore that clamps both OTA inputs and the output returns the
       OTA offset times 101 at the release: up to 152 mV on 30 samples,
       19 of them above 50 mV.
     - serious
     - Two phases. After the clamp phase, gp returns to VREF and gn to fb
       through matched gigaohm elements, so the loop stores only the
       offset.
     - Rows restore_offset_mismatch (LNA output) and
       restore_out_offset_mismatch (out), 30 samples.
   * - 20
     - Closing gn to the output with a switch makes the feedback factor 1;
       the OTA crosses near 1 MHz against poles near 25 kHz and oscillates.
     - serious
     - The elements are about 0.9 GOhm, so above 1/(2 pi R Cf) the
       feedback is still Cf and the loop crosses near 9 kHz.
     - Row lna_restore_pm (loop_restore bench, restore held in its second
       phase, loop broken at fb), every corner.
   * - 21
     - A timer that runs from the start of the supply ramp releases before
       the OTAs are biased on ramps of 5 ms and more; the output ends at
       the rail.
     - serious
     - A ready detector (replica of the LNA input stage on a vbp tail,
       with hysteresis) holds the first phase until the reference runs
       and the supply can bias the pair; two timers then set the phases.
     - Rows ramp_lna_offset, ramp_tail, drop_lna_offset, drop_tail
       (ramps of 1 us to 100 ms and a 100 us drop), ready_threshold,
       ready_threshold_mismatch (30 samples at slow_cold),
       ready_hysteresis.
   * - 22
     - Once the core is extracted its devices are renumbered, so the
       startup row's LNA tail probe and the ac bench's margins and gate
       current cannot be read.
     - serious
     - The startup bench reads the LNA core's supply current through an
       ammeter in the bench; the ac margins use node voltages with the
       saturation voltages of the schematic operating point; the gate
       current is left to the kit deck hv_pmos_gate.
     - startup and ac benches on the extracted core.
   * - 23
     - After about a minute of electrode reversal the inner nodes of the
       stacks hold charge that rst does not reset, and it drains back onto
       gn over tens of seconds.
     - serious
     - The 136 mV drift that make overload first showed came from
       ngspice's default gmin (case 36). With gmin=1e-18 the case is real:
       after 5 s of reversal and rst the output ran to 87 mV below VREF,
       and a plain rst left 21.5 mV (Design Failure Notes, note 6.13).
       Each stack's seven inner nodes now have a thick-oxide PMOS to VREF
       that is on through both restore phases.
     - make overload at tt (extracted core, 60 s); a 5 s overload on the
       schematic, note 6.13.
   * - 24
     - A release at a peak of 100 mVpp of mains common mode leaves common
       mode stored on both inputs, which then swing up to about 85 mV from
       VREF.
     - minor
     - The restore bench releases at a common-mode peak and prints the
       input excursion. With gmin=1e-18 it is 79.9 mV at tt, 61.7 mV at
       fast_hot and 89.1 mV at slow_cold, where it exceeds the budgeted
       85 mV with which the LNA's top margin is 0.6 mV, so the case stands
       there by about 3.5 mV. Attempt 1 (element pairs) met it and was
       withdrawn for an output drift after the release; the row
       restore_input_cm is listed.
     - restore bench (input_cm_peak_mv); row restore_input_cm; ac bench
       margins; Design Failure Notes, note 6.15.
   * - 25
     - Without rst a 300 mV electrode step keeps the output out of range
       for a time set by the stack's zero-bias current: hours at tt, days
       at slow_cold.
     - minor
     - The datasheet states the recovery and that rst is pulsed after an
       out-of-range output.
     - make recovery.
   * - 26
     - In the second phase with gp switched to VREF, mains common mode
       reaches gn only, and the loop answers with R Cin dVcm/dt, about
       0.47 V of output for 100 mVpp at 50 Hz.
     - serious
     - A matched element returns gp to VREF in the second phase.
     - restore bench at a common-mode peak; Design Failure Notes,
       note 6.2.
   * - 27
     - Four element units against a four-unit replica give 0.33 to
       0.40 GOhm, which puts the phase-2 zero near the crossover.
     - serious
     - Replica of twelve units, element one device of four units'
       length: 0.84 to 0.91 GOhm.
     - kit/settling_element.sp; row lna_restore_pm.
   * - 28
     - Timer leakage at fast_hot rivals a charging current of 0.3 nA and
       can stretch or stall the settling phase.
     - serious
     - Both timers charge at about 1.2 nA, and the clear devices are
       thick-oxide.
     - Rows restore_settle_phase (3 ms to 20 ms, every corner) and
       restore_settle_phase_mismatch (30 samples).
   * - 29
     - The input pair's top margin at slow_cold does not hold 85 mV of
       stored common mode.
     - serious
     - The measured excursion stays below 85 mV (case 24), and the margin
       with 85 mV is 0.6 mV at slow_cold, thin but positive.
     - ac bench margin_lna_top_mv.
   * - 30
     - The ready threshold spreads with process and temperature (about
       0.76 V to 0.97 V), so on a 100 ms ramp the release comes well
       below the final supply, and any offset drift with the supply comes
       back times 101.
     - minor
     - Accepted; the threshold is held below 1.08 V and the output is
       checked 20 ms after every ramp.
     - Rows ramp_lna_offset at 100 ms; ready_threshold.
   * - 31
     - With both inputs clamped, the offset drives the second stage hard
       and the output clamp draws tens of microamperes from VREF.
     - minor
     - xm8 switches the second stage off during hold, so the clamp sinks
       only the 2 uA of xm7.
     - restore bench; supply bench.
   * - 32
     - The restore block's ready detector draws more than its budget of
       0.5 uA.
     - minor
     - The detector runs on quarter units; the channel's current is
       measured as a whole.
     - Row supply_current.
   * - 33
     - The restore benches at 1 us steps could take tens of minutes of
       CPU a corner.
     - minor
     - Long transients take large steps once settled; CI time is
       measured and given in the README.
     - CI run on a clean clone.
   * - 34
     - Releasing the second stage at the end of the first phase couples
       about 5 mV of common mode onto both inputs through the pair's
       overlap and the neutralisation capacitors.
     - minor
     - Hold and release switch in about a microsecond (long output
       drivers); 2.2 mV to 3.2 mV remain on the extracted core.
     - ac bench V(input) - VREF.
   * - 35
     - The transient operating point from a step on the supplies fails on
       some mismatch samples in ngspice.
     - serious (simulation)
     - Soft restore edges, tight tolerances, a 1 us supply ramp and a
       step size chosen per deck.
     - cmrr over 30 samples; Design Failure Notes, note 6.8.
   * - 36
     - ngspice's default gmin of 1e-12 S is a thousand times the stacks'
       zero-bias conductance, so a long transient carries the teraohm
       nodes wherever gmin pulls them.
     - serious (simulation)
     - Every sign-off configuration sets gmin=1e-18; the released
       channel's operating point and the long transients then agree.
     - make overload; restore bench at tt with both values (Design Failure
       Notes, note 6.12).
   * - 37
     - While the elements settle, a thin-oxide pull-down on their gate
       line is off but leaks; at ff and 70 C with wcs passives it took
       1.25 nA of the replica's 1.29 nA and left the elements near
       100 GOhm, so the output settled 52 mV below VREF.
     - serious
     - The pull-down xed is a thick-oxide device, which leaks 0.13 pA
       there.
     - loop_restore and ac benches at ff_passive_wcs (Crossing Runs);
       Design Failure Notes, note 6.11.
   * - 38
     - The restore bench places the release on a mains peak, so the fall of
       hold, which sets the stored common mode, lands at a different mains
       phase at each corner. With hold falling 15 degrees before a trough
       the one-node model gives 89.5 mV at fast_hot, over the 85 mV budget.
     - serious
     - The restore deck of the sign-off with the mains phase set from the
       fall of hold (15 degrees before a trough) gives 79.6 mV, 76.6 mV and
       83.4 mV at tt, slow_cold and fast_hot on the extracted core, below
       85 mV. Only this phase was run, not a sweep, and it is not in CI;
       the headroom is thin only at slow_cold.
     - Hand run of benches/restore.sp, commit b69d656; row
       restore_input_cm at the peak-aligned release.
   * - 39
     - At 1.32 V and 70 C vr is near 0.6 V, and the charging switch, with
       its well at vdd, may not bring the floating gate to vr within the
       first phase, which would weaken the twin element.
     - serious
     - At fast_hot on the extracted core vgp and vgn sat 3.5 mV and 4.1 mV
       above vr at the fall of hold (the common mode that gp carried then),
       so the charge was complete. The crossing at ss, 1.32 V, 70 C was
       not run.
     - Hand run of benches/restore.sp at fast_hot printing vgp, vgn and vr
       at the fall of hold, commit b69d656.
   * - 40
     - A pull-down of a floating gate placed in the VREF p-well would
       forward bias its source junction and drain the gate in phase 2.
     - serious if so drawn
     - xdbp, xdbn and xed have their bulk on vss, each on its own
       substrate tie outside the island.
     - LVS of signoff/sasexg_lna.toml (device bulks).
   * - 41
     - Inner-node reset switches with their well at vdd would barely
       conduct at slow_cold and leave the stacks' charge in place.
     - minor
     - The reset switches sit in the stacks' own well at VREF, with the
       source on that well; the review's model gives 7.4 pA with 50 mV
       across such a switch at slow_cold.
     - make overload (datasheet, section 6.3); Design Failure Notes,
       note 6.13.
   * - 42
     - When the restore starts again, the charging switch can turn on
       before the pull-down turns off and briefly connect vr to vss.
     - minor
     - Accepted: the overlap lasts only the restore block's edges, and the
       replica recovers within the first phase.
     - Rows rst_offset and rst_tail (restore bench) and the drop rows of
       the ramps bench, every corner.

4. Pseudo-resistor steady state
===============================

Cases 43 to 50 came from a review of commit d4c9322 that held the
channel's stimuli for seconds. Cases 51 to 62 came from a review of the
changed plan of the pseudo-resistor (attempt 2 of the Pseudo-Resistor
Steady State, section 4), given only the specification and that plan, with
small fixtures of the kit's devices; cases 59 to 62 are the checks in which
it found no fault. Figures named schematic come from ``signoff sim
--schematic`` of the working tree that the commit adding this section
records; element bench figures are from the schematic cell.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 43
     - The feedback stack rectifies the output swing. With the thd tone
       held for 7.5 s at fast_hot the output settled 59.0 mV below VREF,
       62.0 mV with 3 mVpp (make steady, extracted core, circuit of commit
       69e1fd1).
     - serious
     - The pseudo-resistor's gate and well sit on a buffered midpoint of
       its terminals (Pseudo-Resistor Steady State, section 1); the element
       bench predicts 1.45 mV, 1.35 mV and 5.07 mV.
     - Rows element_shift and element_repeat (element bench, every
       corner); make steady.
   * - 44
     - An element whose gate alone follows the midpoint stays one-sided
       through its source-to-well voltage.
     - serious
     - Gate and well are one node, w, driven to the midpoint.
     - Element bench at 1 Hz, 100 Hz and 1 kHz, 125 mV and 150 mV.
   * - 45
     - A bootstrap network adds capacitance across Cf.
     - serious
     - The divider's share is 48.7 fF (ac run of the cell alone at tt, a
       hand run); Cf is drawn at 10 um (152 fF).
     - Rows gain and core_gain on the extracted core.
   * - 46
     - Raising the bias of the element on gn alone in the settling phase
       swings the output with the mains current.
     - serious
     - Attempt 2 raised both sides together through a settling device in
       each element; its settling loop oscillated (case 52) and it was
       withdrawn. The restore keeps its matched settling elements on gp and
       gn, which conduct alike, and the element is switched out while it
       runs. The restore bench now releases at a mains peak and at a zero
       crossing.
     - Restore rows at mains_phase_deg 0 and 90.
   * - 47
     - Electrode drift rails the output at the cold corners, where the
       lower edge is millihertz.
     - serious
     - Not fixed: the element is not current-biased, so its edge spans
       1.5 mHz to 0.27 Hz. The datasheet states the tolerated drift for
       each electrode and corner.
     - Datasheet, section 4; ac bench's f_low_hz.
   * - 48
     - A step on inp recovers with 111 R Cf, hours at slow_cold.
     - serious
     - The datasheet states each electrode's recovery time constant from
       the element's resistance. The model's recovery is not built yet.
     - signoff/pending, recovery_runs and model_element.
   * - 49
     - Steady-state benches do not fit a sign-off run.
     - serious
     - The element bench is the sign-off figure; make steady holds the
       channel for 7.5 s at fast_hot outside CI.
     - Element bench rows; make steady.
   * - 50
     - A supply drop restarts the restore only through the timer node's
       junction leakage, and no row judged the restart.
     - minor
     - Row drop_restart: the restore must release again at least 0.2 ms
       after the supply returns, from a drop to zero and from a dip to
       0.6 V. At tt on the schematic it released 8.66 ms and 9.12 ms after
       the return.
     - Row drop_restart (ramps bench, every corner).
   * - 51
     - An sg13_lv_pmos input pair would carry pA of gate current into gp
       and gn, far more than the element can carry.
     - serious if so built
     - The LNA pair is sg13_hv_pmos (Design Review Table, case 1); the ac
       bench prints the inputs' offset from VREF at every corner.
     - ac bench, vinp_mv and vinn_mv.
   * - 52
     - The settling device's gate floats in the settling phase; at
       fast_hot its short pull-up leaks 4.6 pA onto it, and at slow_cold
       the settle line cannot reach the bias it needs. gp settles with
       R (Cin + Cf), 27 ms at tt.
     - serious
     - Attempt 2 withdrawn; the restore keeps its separate settling
       elements.
     - Restore rows, every corner.
   * - 53
     - With the output 0.1 V to 0.3 V above VREF both feeds are reverse
       biased and d departs from the midpoint by up to 68 mV, raising the
       element's conductance up to 14 times.
     - moderate
     - Not changed. In normal use the output sits within millivolts of
       VREF; the case applies during an overload, when the series switch
       does not open. The fixture of the review showed it; no project run
       repeats it.
     - Not covered; make overload shows the recovery after rst.
   * - 54
     - The settling device's gate capacitor kicks w at the release.
     - moderate
     - Removed with attempt 2.
     - None needed.
   * - 55
     - The divider and buffer attenuate the midpoint, about 1.1 mV of
       shift per percent, and wiring on d adds about 1.5 mV per fF.
     - serious
     - Divider plates enlarged from 5 um to 8 um; the layout keeps d
       short. The element bench uses the schematic cell, so d's extracted
       wiring is not in its figure.
     - Element bench; extracted capacitance of d in the layout report.
   * - 56
     - The buffer's offset moves the element's resistance by e every 26
       to 30 mV (sigma 10.7 mV at fast_hot with a 2 um^2 pair), which can
       put the lower edge near 0.87 Hz and limits the elements' CMRR term
       to 80.8 dB.
     - moderate
     - The buffer pair is 4 um by 2 um (8 um^2), halving the sigma.
     - Rows passband_low (corners) and cmrr over 30 samples at tt.
   * - 57
     - The feeds add noise through the divider: 1.00 to 1.20 uVrms for
       both elements at fast_hot.
     - minor
     - Accepted.
     - Rows noise and noise_stretch.
   * - 58
     - Before the buffer runs at power-up, w and d sit anywhere, and a
       supply step couples into w.
     - moderate
     - d is held at VREF through the whole restore, which runs at every
       power-up and after every drop below the ready threshold.
     - Restore, ramps and drop rows.
   * - 59
     - Checked: the buffer's input range at slow_cold covers 0.22 V to
       0.62 V.
     - none
     - None needed.
     - Review fixture only.
   * - 60
     - Checked: a settling device of 1 to 3 GOhm adds phase lead to the
       LNA loop in the settling phase.
     - none
     - None needed.
     - Row lna_restore_pm.
   * - 61
     - Checked: the gain error of the divider's frequency dependence is
       below 0.01 dB.
     - none
     - None needed.
     - Row gain.
   * - 62
     - Checked: GIDL of the settling and reset devices is negligible in
       the kit's model.
     - none
     - None needed.
     - Review fixture only.
   * - 63
     - A differential input at a release is stored like electrode offset;
       the output starts 100 times it from VREF.
     - minor
     - None: AC coupling with a reset does this. Datasheet sections 1,
       6.2 and 6.3 state it.
     - No bench.
