===========================
sasexg Design Failure Notes
===========================

Each note keeps one failure met while the first transistor cut of the
channel was built: what was seen, its cause and the change made. Figures
are from schematic simulations with the IHP SG13G2 models of this machine,
either single-block benches run during the design or ``signoff sim`` on
the channel benches.

1. Reference
============

1.1 Reference current 50 % high without cascodes
-------------------------------------------------

The first beta multiplier gave 1.51 uA a branch instead of 1 uA at tt. In
weak inversion at l=2u, DIBL raises the drain current by about 45 % between
0.2 V and 0.8 V of drain voltage, and the two pair devices sat at very
different drain voltages. Cascodes (xm1c, xm2c) now hold both pair devices
at the same drain voltage.

1.2 Slow start at slow_cold
---------------------------

With the first start-up branch the core started slowly at slow_cold. The
branch now senses vn, the gate of the NMOS unit, and its kick device was
made stronger.

1.3 Narrow sense device
-----------------------

A narrow sense device had its threshold shifted by the narrow-width
effect, away from that of the unit device it is compared with. The sense
device is w=4u, a quarter of the unit.

1.4 Start from leakage alone
----------------------------

At tt the core starts from junction leakage with no start-up branch at all,
which could hide a broken branch. At slow_cold the same core without the
branch took 323 us after the ramp against 2 us with it, so the branch is
needed, and the startup bench is run at every corner.

2. LNA OTA
==========

2.1 VREF window closed at slow_cold
-----------------------------------

With a pair of W/L 2000 the pair's Vsg at slow_cold left no VREF at which
both the tail and the mirror stayed in saturation. The pair is W/L 6000
(3600u/0.6u), deeper in weak inversion, which lowers Vsg and opens a window
of 0.352 V to 0.396 V over all corners.

2.2 gm1/gm3 too low
-------------------

A mirror at 10 S/A gave gm1/gm3 of 1.69, so the mirror added a large share
of the thermal noise. The mirror devices are l=80u at about 14 S/A, for a
ratio near 1.8.

2.3 Open-loop gain below the plan's budget
------------------------------------------

The two-stage OTA reaches 74.6 dB to 77.9 dB of open-loop gain over the
corners against 80 dB in the plan's gain budget. With a noise gain of about
101 the error is under 0.2 dB, and the gain row holds at tt and fast_hot.
No specification row reads the open-loop gain. A cascoded first stage would
restore the budget and is left for the polishing of the block.

2.4 Gain lost to the pair's overlap capacitance
-----------------------------------------------

The gate-drain overlap of the pair (about 0.6 pF) couples stage1 onto the
floating positive input and acts like 8 fF across Cf. The gain fell to
39.45 dB at fast_hot. Crossed neutralisation capacitors of the same size
(xcn, xcx) now cancel it on both inputs, and the gain is 39.75 dB at
fast_hot.

2.5 OTA not stable in unity gain
--------------------------------

The LNA OTA is compensated for its feedback factor near 1/101 and rings in
unity gain. A restore path that shorts Cf would put it in unity gain through
the switch resistance and the 24 pF of the input node, so the restore path
clamps the output to VREF instead (note 5.1).

3. ADC driver
=============

3.1 Inverted feedback
---------------------

The first driver had the polarity of its feedback inverted. Its inputs
were exchanged.

3.2 Loop gain low at fast_hot
-----------------------------

The driver's loop gain was low at fast_hot. The pair was resized for a
gm/ID of 18 S/A.

3.3 Threshold of wide fingers
-----------------------------

Wide fingers shifted the threshold in the model against that of the
10 um unit device. Every mirrored device uses 10 um fingers.

3.4 Phase margin with a short nulling resistor
----------------------------------------------

A nulling resistor of 40 squares gave 64.7 degrees into 5 pF at the worst
corner, close to the 55 degree limit once the route is added. The resistor
is 75 squares, which gives 73.7 degrees.

4. Simulation
=============

4.1 Series resistance of cap_cmim
---------------------------------

The kit's cap_cmim has a 55 mOhm resistor in its plus lead. With the plus
plates on the OTA input node, a hundred branches of about 18 S cancel in
double precision and ngspice lost the node's DC value: it settled at 4 mV
instead of 0.37 V. The minus (bottom) plate of every array unit now faces
the OTA input node.

4.2 Operating point needs a starting guess
------------------------------------------

From a zero guess Newton's method does not find the teraohm input nodes,
and ngspice falls back to a transient operating point that leaves them
where the ramp put them. Every channel deck included a nodeset file that
started the input network at VREF, and set itl1=2000. The channel decks
no longer take nodesets (note 4.10).

4.3 No operating point at slow_cold
-----------------------------------

At slow_cold one pseudo-resistor device conducts about 1e-17 S at zero
bias. Newton's method does not converge for a stack of three or more
elements, even with both ends held by sources, and ngspice falls back to a
transient operating point that has not settled: the ac bench then reads
the positive input 175 mV above VREF. A lone element or two in series
converge. These were tried on the LNA at slow_cold and none converged:
pivtol down to 1e-22, pivrel 1e-9, klu, gmin of 1e-15 and 1e-18,
gminsteps=100, srcsteps=100, vntol of 1e-3 and 1e-4, abstol of 1e-15,
rshunt=1e18, and the restore switches closed. With the stacks replaced
by resistors of 10 TOhm the point converges at once.
Fix: the benches that measure the signal path (ac sweep, noise, thd,
channel, cmrr, loop) take their operating point from the end of a 10 ms
transient (ngspice optran with no Newton step). The supplies are on from
its start, the input network starts at its nodeset (VREF; in the channel
decks at zero since note 4.10) and every other node at zero, and the
restore holds both inputs at VREF until the timer releases, as after a
power-on. Without the nodesets two of the 30 cmrr samples failed in that
transient then (timestep too small). At slow_cold the input noise is then
2.18 uVrms instead of 7.5e8 uVrms, and THD 0.033 % instead of 0.167 %
(``signoff sim`` noise and thd at slow_cold, schematic). The ac bench
still prints V(input) - VREF from Newton's point, to show the DC leakage,
and that print stays wrong at slow_cold.

4.4 DC sweeps carry unconverged solutions
-----------------------------------------

A ``dc`` sweep of a pseudo-resistor element carried femtoampere solutions
that had not converged from one point to the next. Each point of the kit
I-V is its own ``op``.

4.5 gmin below 1e-12
--------------------

Setting gmin below its default of 1e-12 stopped the kit's OSDI devices
from converging at all in the first transistor cut, and gmin was left at its
default. Note 6.12 found that default to be wrong for the stacks; with the
present circuit every sign-off run converges at gmin=1e-18.

4.6 Pin order in the loop deck
------------------------------

The loop deck first connected the driver with two pins exchanged, and the
measured loop was not the driver's. The deck now names the pins in the
subcircuit's order.

4.7 Current vectors of the startup bench
----------------------------------------

The settling post-processor was first given ``i(...)`` names, which ngspice
does not write for subcircuit devices, so the startup figure could not be
read. The bench saves ``@n...[ids]`` of each branch and tail device.

4.8 Loop break that cannot follow a transient
---------------------------------------------

The loop bench first opened both loops with 1e12 H and injected through
1 F. Through a power-on transient the 1 F capacitor does not charge, so
the driver input sat at 0 V and no unity-gain crossing was found. Both
loops are now broken by a series source of 0 V DC (voltage injection)
between the OTA output and the gigaohm node it drives. At tt the LNA
phase margin reads 84.5 degrees (79.5 with the old break and Newton's
point) and the driver's 77.1 degrees (77.4).

4.9 Kit deck without the restore cell
-------------------------------------

Once the channel top instantiated sasexg_restore, ``kit/input_abstol.sp``
stopped with an unknown subcircuit, because it includes each cell file
by name. The deck now includes cells/sasexg_restore.spice as well.

4.10 Nodesets at the first point of the transient operating point
-----------------------------------------------------------------

The channel decks' nodesets held the input network and the LNA output at
VREF at the first point of the 25 ms optran transient and then let go.
When the extraction lost 36 floating Metal5 islands and nothing else
(note 9.1), that transient stopped at its first step, every node NaN, on
sample 20 of the channel and cmrr benches at tt and on the model bench
at slow_cold with the planted settle-timer fault, which then went
uncaught. Rerun alone, the channel sample's transient stopped with optran
steps of 5, 10, 20 and 40 us and completed with 15, 25 and 30 us; with
25 us two other channel samples stopped. pivtol=1e-24 in every run
completed the two sample-20 runs, but in the next full sign-off stopped
ac, channel, noise and thd at fast_hot and slow_cold. pivrel=1e-2
completed them too, but stopped the restore bench's 1 ms ramp at
slow_cold, the ramps bench's 0.6 V dip at slow_cold and 1 ms ramp at
fast_hot, and a threshold sample. Without the nodesets the three runs
completed, as did all 31 channel runs at tt, and the faulted model run
missed model_settle, catching the fault. The clean-clone sign-off of
commit 60fac8f then completed every run but the ramps bench's 100 ms
ramp at tt (note 8.9), which takes no nodesets, and each figure that the
sign-off of commit 51d8e78 also gave moved by less than 0.5 % (but for
the two simulators' difference at fast_hot, 1e-8 uV there and 0 now).
Fix: the channel decks take no nodesets. Every node starts at zero, as
at a power-on, and the power-on restore inside the transient brings the
input network to VREF.

5. Input network
================

5.1 Driver cut off after power-up
---------------------------------

From zero supply the operating point put the LNA's negative input and
output at 0 V. After the ramp the output went to vdd, Cf lifted the input
by only about 10 mV, and the teraohm stack needed far longer than the
start-up window to recharge 24 pF. With its input at vdd the driver's
tail current fell to 0.3 nA. The restore path (sasexg_restore and three
switches in sasexg_lna) now holds both inputs and the LNA output at VREF
from power-up until the timer releases, and again after a pulse on rst.

5.2 Floating pseudo-resistor wells
----------------------------------

A well tied to its element's middle node floats on a teraohm node. Its
substrate junction, about 1 fA at 27 C for a 50 um^2 well with the kit's
deep-NWell diode figures, is larger than the element's saturation current
and drags the input towards ground. Every pseudo-resistor well is tied to
VREF. The well's substrate diode was first in the schematic with its drawn
area and perimeter; it loads only VREF and vss, and a diode of its own
model cannot be matched by the layout extraction, so it was taken out of
the netlist when the core was drawn.

5.3 Restore switches on the substrate
-------------------------------------

With their bodies on the substrate, the two input switches of the restore
path leaked 0.21 fA each from their drain junctions at 27 C (1.0 fA at
fast_hot), and both inputs moved 31.6 mV below VREF at tt. The switches
sit in an isolated p-well tied to VREF, so their junctions see no bias,
and the inputs are within 0.25 mV of VREF at tt.

5.4 A short pulse on rst
------------------------

With rst simply ORed into the restore line, a 100 us pulse left the LNA
output 69 mV from VREF at slow_cold. While the output is clamped the
first stage of the OTA has no feedback, and its high-impedance node
settles with a time constant near 100 us. A pulse on rst now restarts the
power-on timer, so every restore lasts the full timer period.

5.5 Thin-oxide restart device at fast_hot
-----------------------------------------

The first restart device on the timer node, a thin-oxide NMOS of
0.15 um by 1 um, leaked more at fast_hot than the 1 nA timer current
delivers. The timer never reached the comparator's trip, the restore stayed
on, and the ac bench read a gain of -78 dB at fast_hot. The restart device
(xm12 in sasexg_restore) is a thick-oxide sg13_hv_nmos now; every restore
row and the ac bench are met at fast_hot with it (``signoff sim`` ac and
restore at fast_hot, schematic).

5.6 No Newton operating point on some mismatch samples
------------------------------------------------------

Once the restore timer was in the channel, Newton's method from the
nodesets failed on 3 of the 30 mismatch samples of the cmrr bench at tt,
and the sample's figure came out at -68.8 dB. Gmin stepping pulls the
timer node low (1 nA charges it) and then meets the fold of the timer's
latch as gmin shrinks; source stepping fails the same way. The transient
that ngspice falls back on starts from that failed state, so the LNA sat
in saturation with the restore already released. Removing the latch, the
restart device or the timer source each let the sample converge, which
located the cause; more iterations, other gmin steps and nodesets on the
timer nodes did not. The cmrr bench now takes every sample's operating
point from the end of a 10 ms transient with the supplies on from the
start (optran 0 0 0, note 4.3), through which the restore works as after
a power-on. Worst of 30 samples: 76.8 dB (``signoff sim``
cmrr at tt, 30 samples, schematic), against 76.9 dB before the restore
path existed.

5.7 The restore leaves the OTA offset times 101 at the output
-------------------------------------------------------------

Fixed by attempt 2 (note 6.1). While restore is high, both OTA inputs and the LNA output are
held at VREF. At the release the OTA drives its inputs apart by its own
offset, and with the input charge fixed the output moves by that offset
times (Cin + Cf) / Cf, 101. On the 30 mismatch samples of the cmrr bench,
at the end of its 10 ms operating-point transient the LNA output sits up to 152 mV from VREF (sigma
73 mV), against the 50 mV of the row restore_offset_mismatch; the
pseudo-resistors remove it only with their 80 s time constant.
Attempt 1: an auto-zeroing restore, the negative input switched to the
LNA output instead of VREF and no output switch, so the offset is stored
on Cin. The OTA, compensated for a feedback factor of 1/101, then drives
24 pF in unity feedback and oscillates at 0.69 Vpp for the whole restore
(``signoff sim`` restore at tt, schematic); the output ends at the rail.
An auto-zeroing restore needs the OTA stable in unity feedback with that
load during the restore, for example a larger compensation capacitor
switched in with it.
Attempt 2: the two-phase restore of note 6.1, which meets the row.

6. Restore and power-up
=======================

6.1 Two-phase restore
---------------------

The restore now has two phases. In the first (hold, about 1 ms) both OTA
inputs and the LNA output are switched to VREF and the OTA's second stage
is off. In the second (about 8 ms at tt) two matched settling elements of
about 0.9 GOhm return gp to VREF and gn to fb, so the loop settles to the
OTA offset alone. A ready detector holds the first phase until the
reference runs and the supply leaves a replica of the LNA input stage
saturated. The worst LNA output of the 30 samples of the cmrr bench came
down from 151.8 mV to the figure in the datasheet.

6.2 Common mode through an unbalanced settling phase
----------------------------------------------------

The first cut of the second phase kept gp switched to VREF and returned
only gn through the element. Mains common mode then reaches gn through Cin
but not gp, and the loop answers with an output of R Cin dVcm/dt, about
0.47 V for 100 mVpp at 50 Hz with 1.5 GOhm. In the first run at tt the
LNA output moved from 0.365 V to 0.319 V within 50 us of the phase's start
as the common mode rose (restore bench, schematic). A matched element now
returns gp to VREF, so both inputs see the common mode alike.

6.3 Output left at the rail through the first phase
---------------------------------------------------

With the output clamp removed from the first phase, the offset drove the
LNA output to the rail while both inputs were held, and Cf charged to the
full swing. The element passes at most about 30 pA once its Vds exceeds a
few UT, so the output came back at about 90 V/s and was still at 0.53 V
when the second phase ended on one sample (cmrr bench, tt, sample 16,
schematic: 157.8 mV from VREF). The output clamp xso is back, and xm8
switches the OTA's second stage off during hold, so the clamp sinks only
the 2 uA of xm7 instead of the tens of microamperes that the second stage
would draw from VREF.

6.4 Settling element four times below its value
-----------------------------------------------

The first element bias used a replica of four units against four units in
series, which runs the element at a sixteenth of the replica's density.
The replica then ran at four times the intended density, and the element
came to about 0.36 GOhm instead of 1.5 GOhm, which moves the settling
phase's feedback zero to about 2.5 kHz, close to the crossover. The replica
is twelve units and the element one device of four units' length (1/48),
0.84 GOhm to 0.91 GOhm at tt, slow_cold and fast_hot with 1.2 nA in the
replica (``make kit``, kit/settling_element.sp).

6.5 Ready threshold below the LNA's need
----------------------------------------

With the replica's gate on VREF the rising threshold was 0.80 V at tt and
0.90 V at slow_cold (threshold bench, schematic), well below the supply at
which the LNA input pair keeps its tail saturated with common mode on the
inputs. The replica gate now sits about 80 mV above VREF (a quarter unit
into 320 kOhm of rppd), and the rising threshold is 0.88 V at tt, 0.97 V
at slow_cold and 0.76 V at fast_hot.

6.6 Spurious restart at the end of the settling phase
-----------------------------------------------------

In the restore bench at tt with 2 us steps, the phase-1 timer node was
emptied within one step at the moment the phase-2 timer tripped, and the
restore started again, while clear read low at both neighbouring points.
The ready detector's sense node had only device capacitance, so a short
dip of vbp reached clear at once. sense now carries 1 pF, so a dip must
last about 10 us before it restarts the restore, and the restart no longer
occurs.

6.7 Settling element with floating inner nodes
----------------------------------------------

The first element was four series units. Once released, its three inner
nodes float on femtofarads between devices that conduct 1e-20 S, and
transients through the release failed with timestep too small on some
mismatch samples; a 1 fF capacitor on each inner node removed the
failure in a rerun of one sample. The element is one long device now.

6.8 Transient operating point fails on some samples
---------------------------------------------------

With the supplies stepped on at its start and 10 us steps, the 25 ms
optran transient failed on 7 of the 30 cmrr samples at tt (timestep too
small, every node voltage NaN). The failures moved from sample to sample
with any small change to the circuit or the options. Options on
tolerances alone (reltol, abstol, gmin, rshunt, pivrel, maxord, trap
integration), the kit's rppd replaced by ideal resistors, and the
settling elements disconnected each still left some samples failing. On
the extracted core, 1 us steps with a 1 us supply ramp still failed one
sample in eleven and took about 8 minutes a sample.
What passes all 30 samples on the extracted core (worst CMRR 76.6 dB,
about a minute a sample): the hold and release drivers of sasexg_restore
made long (l=2u) so both lines switch in about a microsecond, 20 fF of wire
load on the comparator outputs run1 and run2, reltol=1e-4 and abstol=1e-13,
a 1 us supply ramp and 10 us steps. The loop bench still failed at
fast_hot with 10 us steps, at slow_cold with 20 us and at tt with 5 us,
and passes at all three with 2 us, which it uses.
The step size of each deck was chosen so that its runs complete, which
these fixed seeds and corners make repeatable, but a change to the circuit
can move a failure to another run.
With the inner-node resets of note 6.13 and gmin=1e-18, the first full
sign-off stopped with timestep too small in seven runs: the 25 ms optran of
ac, noise, thd and channel at fast_hot, of cmrr and channel on sample 13 at
tt, and the ramps bench's 10 ms ramp at tt (2 us steps). Each of the three
runs tried (ac at fast_hot, channel on sample 13, the 10 ms ramp) completed
both with the fourteen resets deleted from the extracted netlist and with
xed back in thin oxide, and with the original gmin it still stopped, so no
single device or option was the cause. With 20 us optran steps and 4 us
ramp steps the second full run completed those seven runs but stopped in
six others: ac, noise, thd and channel at slow_cold, and the 1 us ramp and
the drop at fast_hot. A retry inside the deck (the transient run again with
another step when the first leaves an empty operating point) gave the
figures, but the sign-off tool refuses a run whose log holds an ngspice
error, so it was taken out. Each deck now takes the step with which all of
its runs at that supply completed in one of the two full runs: ac, noise,
thd, channel and cmrr 10 us at 1.08 V and 20 us above, and the ramps
bench 2 us at 1.32 V and 4 us below (a ramp's ten-thousandth when that is
longer). The CI run of commit b521ebb completed every run with these.

6.9 Long transients at the restore edges
----------------------------------------

The restore bench failed with timestep too small at the rst edge or at a
release on some corners and ramps. The long transients (restore, ramps,
overload, recovery) run with reltol=1e-4 and abstol=1e-13, with which the
three corners pass.

6.10 Supply ramp breakpoints out of order
-----------------------------------------

The ramps bench first placed the supply drop at a fixed 30 ms, so with a
100 ms ramp the PWL times went backwards and the run failed. The drop now
starts 30 ms after the end of the ramp.

6.11 Element bias drained by the off pull-down
----------------------------------------------

At ff, 1.32 V, 70 C with wcs passives the LNA output sat 51.9 mV below
VREF in the settling phase (loop_restore bench, extracted core, commit
1b3361e) and 77 mV below it after the release (ac bench). The operating
point of that run showed the replica's gate vr 16 mV below VREF: of the
1.29 nA that xeb feeds the replica, 1.25 nA left through xed, the
thin-oxide pull-down of the element gate, which is off while the elements
settle but has a threshold near 0.13 V at that corner. The elements then
ran at about 0.3 pA and some 100 GOhm, and the 0.26 pA that flowed
through xe needed 54 mV across it. At bcs passives the bias current is higher
and the replica kept enough current, which is why fast_hot passed. xed is
now a thick-oxide device, which leaks 0.13 pA at that corner instead of
1.4 nA (kit/restore_leakage.sp at fast_hot, whose MOS section and
temperature are those of the crossing); the same run then gives -0.13 mV.

6.12 Overload drift made by gmin
--------------------------------

make overload (extracted core, tt) showed the LNA output 0.30 mV from VREF
after the rst release and 136 mV below it 100 s later, the same after 5 s,
20 s and 60 s of reversal. The same deck at 5 s with the inner nodes of both
stacks saved showed every inner node at about 0 V, gp at 8 mV and the output
at -102 mV already before rst, and the same with no reversal at all, so the
drift did not come from the overload. A run with the reversal and 10 ms
steps instead of 100 ms gave the same figures, so it was not the step size.
With gmin=1e-18 instead of ngspice's default 1e-12 the same deck kept the
stacks near VREF, as the operating point of the released channel does (gp
5.5 mV and the output 10 mV from VREF at gmin 1e-15 and 1e-18). At the
default, gmin is a thousand times the stacks' zero-bias conductance, and
over seconds it carried their inner nodes away. These runs used
benches/overload.sp on the circuit of commit 1b3361e with the thick-oxide
xed of note 6.11, with the options edited by hand outside the project. All
three sign-off configurations now set gmin=1e-18. On the restore bench at
tt this moved the input common mode after the release from 69.9 mV to
79.8 mV (still within the 85 mV of the headroom budget) and rst_offset
from 0.07 mV to 0.44 mV.

6.13 Inner-node charge after an overload and after a restore
------------------------------------------------------------

With gmin=1e-18 the overload deck of note 6.12 showed the real effect that
design review finding 16 predicts. After 5 s of reversal the inner nodes of
the feedback stack still sat 140 mV to 240 mV above VREF; rst returned gn
and the output but not them, and the output then ran to 87 mV below VREF
within 15 s and was still 30 mV below it after 100 s. After 60 s of
reversal the worst was 27.6 mV, and even with no reversal a plain rst left
21.5 mV, because the output's rise at the end of the hold phase drives the
elements next to fb into conduction and lifts their inner nodes by up to
300 mV. Each stack now has a thick-oxide PMOS on each of its seven inner
nodes to the well's VREF, gated by release, so the nodes are held at VREF
through both restore phases. The same 5 s overload on the schematic then
stays within 0.18 mV of VREF for the 100 s after the release
(benches/overload.sp with hold_s = 5 and gmin=1e-18 on the schematic
cells of commit b521ebb, run by hand outside the project); make overload
on the extracted core gives 2.1 mV at most after 60 s (datasheet, section
6.3).

6.14 Recovery transient stops in ngspice
----------------------------------------

make recovery first stopped with timestep too small at 0.6 ms to 0.8 ms
at all three corners, inside the first restore phase, because nothing
held its steps short where the timers trip. It now carries the same
breakpoint pulses as the overload bench through the power-on restore.
It then stopped later, at 0.70 s at fast_hot (node inp) and at 8.4 s at tt
(node xbias.vn), with its largest step of 1 s; the slow_cold run was
ended by hand after about 2 h 15 min without a result. No transient
recovery figure exists, and the item is listed on signoff/pending
(recovery_runs).

6.15 Common mode stored at the end of the first phase
-----------------------------------------------------

At slow_cold a release at a mains peak leaves the inputs swinging from
3.7 mV below to 89.1 mV above VREF (restore bench, extracted core, commit
b521ebb, unchanged in 88f0774), over the 85 mV with which the LNA pair's
top margin holds. The first phase's switches store the common mode of the
instant at which hold falls. With the release at a peak, hold fell 9.5 ms
earlier, near the opposite trough, so the whole 100 mVpp appears above
VREF. The second phase should remove that store, but xf and xe have their
gate referred to VREF and pass at most UT / R, about 27 pA, once their
node is above VREF, which moves the inputs by only about 4 mV in 9.5 ms.
A store below VREF is removed quickly, so the elements also rectify the
mains common mode. The row restore_input_cm holds the figure and is
listed on signoff/pending.

Attempt 1 (commit b69d656, withdrawn): each element became a pair. xf and
xe kept their gate on the replica voltage, and twins of the same size had
a gate that was charged to that voltage in the first phase (through a
thick-oxide PMOS gated by a new holdb pin from the restore block) and then
rode on gp or gn through a 0.1 pF capacitor. The pair conducted alike both
ways (0.82 GOhm to 0.88 GOhm at Vds = 0, 269 pA and 673 pA with 0.1 V
either way at tt, kit/settling_element.sp of that commit), and the
figure came to 68.2 mV, 76.0 mV and 54.6 mV at tt, slow_cold and
fast_hot (signoff run of commit b69d656, extracted core). Every other row
of that run was met. But after each release the output drifted. make
overload at tt (60 s reversal, then rst, extracted core) left 0.18 mV
after the release, and then both inputs rose by about 3 mV/s and the LNA
output ran to 250 mV below VREF within 100 s; the single element gives at
most 2.1 mV over the same 100 s. On the thd bench the same drift raised
the worst THD of the 30 samples from 0.016 % to 0.155 %, with harmonics
that fell off as one over their order. With the capacitors' lower plates
moved from gp and gn to ground (run by hand on the extracted netlists),
the overload run ended 12.5 mV from VREF and the THD sample at 0.015 %.
The drift was several times faster with the overload deck's 100 ms steps
than with the thd bench's 10 us steps, which points at ngspice's current
tolerance (abstol 1e-13 A) on the teraohm inputs rather than at a device
current, but that was not settled, so the pairs were taken out and the
design is back at the single elements of commit 88f0774.

The attempt also met ngspice failures. With the charging switches' well on
their source, 19 of the 30 cmrr samples at tt stopped in the transient
operating point on the schematic. A thin-oxide inverter for holdb inside
the drawn core made the operating-point transient end in NaN on 19 of the
30 samples of the extracted core and on the core's own gain bench, which
is why holdb came from the restore block. The next attempt must settle the
drift first, with the overload deck at a tighter abstol.

7. Behavioural model
====================

7.1 Midband gain taken where the phase crosses zero
---------------------------------------------------

The first cut of the model bench took the model's midband gain where the
phase of the channel's transfer crosses zero, near 3 Hz at fast_hot. The
transfer is not flat there. The feedback stack's inner nodes make its
impedance fall with frequency, which lifts the gain by 0.45 dB near 1 Hz
and lets it settle only above about 10 Hz. The model then read 40.11 dB at
100 Hz against the transistors' 39.93 dB, an error of 0.18 dB (model bench
at fast_hot, first cut, working tree on top of commit d4c9322). The gain
is now taken at 100 Hz, where the gain row reads it, and divided by the
model's own high-pass and pole pair there, so the tone through the model
gives the transistors' 100 Hz gain. The remaining difference between the
model's transfer and the transistors' from 1 Hz to 1 kHz is printed as
model.band_error_db (0.48 dB at fast_hot, at the bump near 1 Hz).

7.2 Noise density steeper than 1/f
----------------------------------

A white floor plus K / f, fitted to the input-referred density from 1 Hz
to 1 kHz, integrated to 2.56 uVrms at fast_hot, while the density itself
integrates to 2.80 uVrms. Below about 10 Hz the pseudo-resistors' noise,
shaped by the high-pass, makes the density fall faster than 1/f, and the
fit was about a third low at 1 Hz. The model's coloured part is now K / f^a, with
the exponent fitted on a grid from 0.5 to 1.9 (1.28 at fast_hot, within
1 % of the density over the band), and its generator weights each
first-order section by f_k^(1 - a).

7.3 Verilator loses a loop count after break
--------------------------------------------

The first testbench read the stimulus in a while loop left by break. In
Verilator 5.046 the step count printed after the loop was 0 although every
step ran and the response matched Icarus, so the loop now tests the value
that $fscanf returns and has no break.

8. Pseudo-resistor steady state
===============================

8.1 The stack rectified the output swing
----------------------------------------

The first cut's pseudo-resistor was four diode-connected sg13_hv_pmos pairs
in series with their wells on VREF. An inner node next to the swinging end
sat on gate and well capacitance, followed the swing one way through its
half-element and peak-detected it, so the stack passed a net current toward
gn and the loop moved the output until it passed none. With the thd tone
held for 7.5 s at fast_hot the output settled 59.0 mV below VREF, and
62.0 mV with 3 mVpp (make steady, extracted core, circuit of commit
69e1fd1). The element now conducts through one device whose gate and well
sit on a buffered midpoint of its terminals (Pseudo-Resistor Steady State,
section 1).

8.2 A bootstrapped well sank below its terminals
------------------------------------------------

The first replacement bootstrapped the element's gate and well with MIM
capacitors from both terminals and fed their DC through devices, as the
plan had it. The well's junction to the substrate leaks about 0.1 pA at
70 C (the kit's deep n-well diode over the drawn well), which the feed
could not carry, so the well sat 0.18 V below the terminals. Each terminal
then fed it 82 fA through its own forward-biased junction, and the element
bench read 236 mV at 1 Hz at fast_hot. A unity buffer now drives the well
from the capacitive midpoint, whose node carries only MIM plates and
thick-oxide gates.

8.3 A MIM capacitor's series resistor hid femtoamperes
------------------------------------------------------

The first element bench held the quiet terminal at VREF through a voltage
source and read its current. The kit's cap_cmim has a 55 mOhm resistor in
its plus lead, and across 18 S a current on a node at 0.37 V is resolved
only to about 1 fA in double precision. An ideal midpoint drive, which must
give zero, read 16.5 mV with a divider capacitor on the quiet terminal,
and the result changed sign with the time step. The fixture's ground is
now the quiet terminal (every other source is shifted by -VREF), and the
same drive reads 0.27 mV.

8.4 A false DC state at slow_cold
---------------------------------

Solved at once with an offset on the swinging terminal, Newton's method
found a second DC state at slow_cold for offsets as small as 0.3 mV: the
buffer's output 92 mV above the terminals and 48 pA into the quiet one.
The secant search then jumped between states. The offset now ramps in over
the first period from the zero-offset DC state, which is unique.

8.5 Control sources failed at tight abstol
------------------------------------------

With abstol at 1e-17 A the element bench stopped with timestep too small at
the branches of the voltage sources on hold, holdb and releaseb, which
carry only junction currents. The cell's control pins are now tied to the
fixture's supplies in the netlist, and the settle line to its own resistor.

8.6 The settling device made the restore loop oscillate
-------------------------------------------------------

Attempt 2 moved the restore's settling into the pseudo-resistor: a device
in the same well, its gate charged while the restore held and then
floating on a capacitor to w. It met the element bench (4.0 mV worst at
fast_hot) but the settling loop oscillated between the rails, and the
power-on release left the output 230 mV from VREF at fast_hot (restore
bench, schematic). With gate and well at the midpoint the device conducts
as sinh(v/2UT), so with the output on a rail it falls to megaohms and the
loop becomes a unity-gain resistive loop around the input node's 20 pF.
The attempt was withdrawn and the restore keeps its separate settling
elements.

8.7 The element itself made the restore loop oscillate
------------------------------------------------------

With the settling device gone, the main element still conducts as
sinh(v/2UT). The output leaves the rail only as the settling elements pull
it back, and on the way the element clamped it to gn and the loop
oscillated again: 314 mV to 481 mV from VREF after the power-on release at
fast_hot, 526 mV after a supply drop at tt, and 2.6 % THD at tt (schematic
runs). An NMOS switch in series on the driven side now opens the element
for the whole restore; with it the same runs gave 0.13 mV, 0.03 mV and
0.054 %. An overload without rst still puts the element at low resistance.

8.8 The committed capacitor netlist was stale
---------------------------------------------

The generator's Cf size was changed, but the sign-off reads
cells/sasexg_capfb.spice, the committed output of tools/gen_capfb.py, and
make generate writes only build/gen. The schematic gain read 39.06 dB
until the netlist in cells/ was written again; the generator's output must
be written to both.

8.9 Runs that stopped after the change
--------------------------------------

The first clean sign-off of the new element had three kinds of run stop
in ngspice: the supply bench's operating-point transient at tt, the ramps
bench's 1 ms ramp and its dip to 0.6 V at slow_cold (timestep too small at
node inp), and, outside that run, the drawn core's gain bench at fast_hot
(every node NaN). 10 aF on every node (cshunt) completed the supply bench
at the three corners and the core's gain bench, and these two decks carry
it. In the ramps bench cshunt with 2 us steps completed every run at
slow_cold, but stopped the 100 ms ramp at tt (also with 2 us steps) and,
with 4 us, the dip at tt. An option in the deck's control section, or one
made conditional on the corner's supply, did not take effect, because the
netlist's options are read before the corner's vdd. The ramps bench is
left as before the change. Its 1 ms ramp at slow_cold stopped at 0.91 ms;
since the extraction lost 36 floating islands (note 9.1) that run
completes, and the 100 ms ramp at tt stops at 73 ms instead, as the loop
takes the LNA output from the rising supply (signoff/pending). Largest
steps of 8 us and 12.5 us completed the 100 ms ramp at tt and fast_hot
but stopped it at slow_cold. These settings were found by trying, run by
run, which is no general method; the failures move with any change to the
circuit (Crossing Runs, and signoff/pending, crossing_runs).

9. Layout
=========

9.1 TopVia1 outside its metals on the dummy ring
------------------------------------------------

The TopVia1 cuts that join the left and right dummy columns' Metal5 and
TopMetal1 plates were centred on the array's outer edge, half of each cut
outside both metal bands (36 cuts, TV1.c and TV1.d). The kit's DRC deck
measures enclosure only on via edges inside the metal, so the sign-off's
DRC passed them. The cuts now sit in the gaps between dummy units, like
those of the top and bottom rows, and ``make rules`` counts every via
that is not wholly inside the metal below and above it.
