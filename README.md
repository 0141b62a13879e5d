# sasexg

sasexg is a single-channel biopotential front end for ECG and EMG patch
chips on IHP SG13G2, running from the 1.2 V core supply. A capacitively
coupled LNA with 40 dB of gain takes the two electrodes, a constant-gm
beta multiplier biases every block, and a unity-gain buffer drives a 5 pF
ADC sampling capacitor. A two-phase restore, started at power-up once the
supply can bias the LNA and again by the rst pin, first clamps the LNA at
VREF and then lets its loop settle to the OTA offset through gigaohm
elements. Every block is hand-written SPICE. The LNA core (OTA, capacitor
array, pseudo-resistors and restore devices) is drawn by a klayout.db
script, and every channel bench simulates its extraction. A real-number
SystemVerilog model of the channel takes its gain, band edges, noise,
offset, slew limit, output window, common-mode path and restore timing
from simulations of the blocks at each corner, and runs in Icarus Verilog
and Verilator. The channel has no digital logic: rst drives a
transistor-level restore block, so there is no logic bench, reset test or
OpenROAD flow.

## Block diagram

```
            vdd                                  vbp (every bias current)
             |                       +--------------------------------------+
        +----------+                 |                                      |
        | bias     |---- vbp --------+----------------+                     |
        | beta     |                 |                |                     |
        | multipl. |          +------v-------+   +----v-----+         +-----v----+
        +----------+  inp --->| Cin 100 Cu   |   | OTA      |         | driver   |
                              |   gp    Cf ---------------- lna_out -->| unity    |--> out
                      inn --->| Cin 100 Cu   |   | 2-stage  |         | gain     |   5 pF
                              |   gn    Cf <-------- fb ---+          +----------+
                              | pseudo-res.  |   +----------+
                      vref -->| to VREF      |
                              +------^-------+
                                     | hold: gp, gn, lna_out to VREF
                                     | release: settling elements off,
                                     |   pseudo-resistors switched in
                              +------+-------+
                      rst --->| ready detect |
                              | two timers   |
                              +--------------+
```

## Results

The table gives each locked row's worst figure over the three corners
(tt, slow_cold, fast_hot), from the sign-off inside `.ci/run` on a clean
clone of commit 60fac8f. Channel figures come from the extracted LNA
core (capacitance only) with the reference, restore block and driver as
schematics; each run folder's cells.spice names sasexg_lna as extracted
by Magic, although the tool's table labels every row of this
configuration "on the schematic". The model row comes from the model
bench, which runs the model in Icarus Verilog and Verilator on
parameters from the same corner's block simulations. The figures at
every corner, and the project's own rows on the restore, power-up,
pseudo-resistor and model, are in the datasheet, doc/datasheet.rst.

| Row | Worst | Where | Limit | Unit | Status |
|---|---|---|---|---|---|
| Midband gain at 100 Hz | 39.90 | fast_hot | 39.5 to 40.5 | dB | met, extracted |
| Lower -3 dB edge | 0.305 | fast_hot | at most 1 | Hz | met, extracted |
| Upper -3 dB edge | 7963 | slow_cold | at least 1000 | Hz | met, extracted |
| Input noise, 1 Hz to 1 kHz | 2.75 | fast_hot | at most 5 | uVrms | met, extracted |
| CMRR at 50 Hz, worst of 30 mismatch samples | 79.5 | tt | at least 70 | dB | met, extracted |
| THD, 2.5 mVpp at 100 Hz | 0.024 | fast_hot | at most 1 | % | met, extracted |
| Supply current | 19.6 | tt | at most 30 | uA | met, extracted |
| Driver phase margin into 5 pF | 72.2 | fast_hot | at least 55 | deg | met, schematic driver |
| LNA loop phase margin | 81.6 | fast_hot | at least 55 | deg | met, extracted |
| Bias start-up after a ramp of 1 us or 1 ms | 9.3 | slow_cold | at most 100 | us | met, extracted |
| Whole channel in transient, tt (function_tt) | 39.97 | tt | 39.5 to 40.5 | dB | met, extracted |
| Whole channel in transient, every corner | 39.91 | fast_hot | 39.5 to 40.5 | dB | met, extracted |
| Model gain against the transistors | 0.0003 | slow_cold | at most 0.3 | dB | met, model against extracted |

The stretch row on noise (3 uVrms) is met; the stretch row on CMRR
(90 dB) is missed on 25 of the 30 samples. The pseudo-resistor's
predicted output shift under a full-swing tone (element bench, schematic
cell) is 1.35 mV, 5.07 mV and 1.45 mV at tt, slow_cold and fast_hot,
against 10 mV; held for 7.5 s at fast_hot the channel's output stayed
within 0.9 mV of VREF (make steady on the extracted core,
doc/steady_state.rst). Of the
project's own rows, restore_input_cm is missed (88.8 mV at slow_cold
against 85 mV), and the element bench's repeat at tighter tolerances
moves its figure by 4.1 mV at slow_cold, against 1 mV; both are listed in
signoff/pending, as is one run of the ramps bench (the 100 ms ramp at tt)
that stops in ngspice. The drawn core's own configuration,
signoff/sasexg_lna.toml, passes DRC, LVS, extraction and its closed-loop
gain row (SIGNOFF PASS). Every open row and every part not built yet is
listed in signoff/pending, which CI prints.

## Set-up

The channel at typical, one bench (the whole channel with a tone under
electrode offset and mains common mode):

```
make sim BENCH=channel CORNER=tt
```

Every test, then the whole sign-off, then the open items (this is what CI
runs, by `.ci/run`):

```
make check
```

These need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout
(with its Python module), Magic and Netgen, Icarus Verilog 13 and
Verilator 5, Python 3 with NumPy and pytest, GNU make and patch. `make layout` draws build/gds/sasexg_lna.gds
from layout/sasexg_lna.py (the GDS is never committed), and `make rules`
measures on it, with the project's own script layout/check_rules.py, what
the kit's DRC deck leaves out: the latch-up tie distance (LU.b), the
wide-metal spacing, and whether every via lies wholly inside the metal
below and above it (the deck's enclosure rules pass a via that lies
partly or wholly outside its metal, and it has none for the metal above
Via1 to Via4).

The model bench alone at one corner (block decks on the extracted core,
then the model in both simulators):

```
make model CORNER=slow_cold
```

Outside CI: `make ecg` pushes a ten-second synthetic ECG through the
model at the three corners in both simulators and its first second
through the transistors at tt (doc/ecg.rst); `make datasheet` runs the
benches of the figures that no limit bounds (PSRR, slew rate, swing, the
1 % THD point, OTA sizing; doc/datasheet_benches.rst); `make plots`
redraws the datasheet curves from the last sign-off run; `make kit`
repeats the kit measurements of doc/kit_measurements.rst; `make powerup`
runs the channel for 2 s from zero supply; `make crossings` runs each
block's shortest bench at the crossings of the proof range;
`make overload` and `make recovery` run the long overload and recovery
transients; `make steady` holds the thd bench's tone and a full-swing
tone for 7.5 s at fast_hot and prints the output's shift, extremes and
THD at the end (doc/steady_state.rst). `make ecg` and `make plots` need
matplotlib. Their
configuration is signoff/extra/sasexg_extra.toml, which CI does not
run.

## Sign-off

The project needs the `signoff` command, which judges the benches,
corners, mismatch samples and planted faults against the locked limits
in signoff/sasexg.limits.toml, and DRC, LVS and extraction of the drawn
core in signoff/sasexg_lna.toml. Its last line is the verdict, and only
SIGNOFF PASS is signed off. Every configuration runs ngspice with
gmin=1e-18, because the default gmin swamps the femtoampere currents of
the pseudo-resistors (datasheet, section 10). Today the verdict of
signoff/sasexg.toml is SIGNOFF OPEN: what fails is all on
signoff/pending.

A whole `.ci/run` on a clean clone of commit 014c7ae, with shared/
beside it and an empty HOME, passed in 21.9 minutes of wall time on 8
cores of a 2.6 GHz Xeon, with 143.8 minutes of simulation runs added up
(the sum over every run folder of the time from its deck to the end of
its log: 143.0 in signoff/sasexg.toml, 0.8 in signoff/sasexg_lna.toml),
within the budget of about 150 minutes. The largest shares are the ramps
bench (32.8 minutes), the restore bench (28.3), the channel bench over
33 runs (27.3) and the cmrr bench over 30 samples (14.9). 2 cores of
this speed would need about 1.3 hours, within the 2 hours that CI has.
The run of commit 5c6abe9, on a slower 2.0 GHz machine, took 43.5
minutes of wall time and 287.7 minutes added up, where 2 cores would need
about 2.4 hours.

The planted faults are a slipped decimal point in the reference resistor
(caught by the supply current row), a second restore timer whose current
source is ten times too strong, so that the settling phase no longer
spans five time constants of the settling element (caught by the model
bench's row model_settle), and the gn-side pseudo-resistor's driven
terminal joined to the vref line instead of fb (caught by LVS of the
drawn core).

## Devices

The specification names sg13_lv MOS. The LNA input pair and the
pseudo-resistors are sg13_hv_pmos instead, because their gates sit on
nodes held only through teraohms, and a thin-oxide gate of the flicker
area needed (about 2000 um^2) tunnels about 0.1 nA, which would collapse
the pseudo-resistors and move the lower band edge to hundreds of hertz.
The thick-oxide device has no gate tunnelling in the kit's model and a
third of the gate capacitance per area. For the same reason the restore
switches and settling elements on the input nodes, their bias replica
and its gate pull-down, every device of the pseudo-resistors but their
buffers' tail sources, and the restore block's timer clear devices and
ready replica are thick-oxide. Every other device is sg13_lv.

## Files

| Folder | Contents |
|---|---|
| cells/ | one block a file: bias, LNA OTA, capacitor array, pseudo-resistor, LNA, restore, driver, channel |
| layout/ | the LNA core's layout script and the project's own rule script |
| benches/ | one ngspice deck a bench, as the sign-off rows name them |
| measure/ | noise integrator, THD extractor and other raw-file readers (product code) |
| model/ | real-number model (SystemVerilog), its testbench, the model bench, the fits and the synthetic ECG |
| tests/ | tests of measure/ and model/, their inputs in tests/cases/, planted faults in tests/faults/ |
| kit/ | kit measurement decks run before sizing |
| tools/ | capacitor array generator, kit runner, datasheet plotter, ECG runner |
| signoff/ | sign-off configurations (channel, drawn LNA core), locked limits, pending list; extra/ holds the runs outside CI |
| doc/ | datasheet, design review, design failure notes, kit measurements, crossing runs, plots |

cells/sasexg_capfb.spice is generated by tools/gen_capfb.py, and CI
checks that it matches a fresh build.
