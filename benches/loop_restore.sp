sasexg loop_restore bench

*******************************************************************************
* LNA loop held in the settling phase of the restore, broken at fb
*******************************************************************************
.include sasexg_params.spice

vdd   vdd   0  {vdd}
vref  vref  0  {vref}

vsp   sp    0  dc {vref + eoffset/2}
vsn   sn    0  dc {vref - eoffset/2}
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

* The restore block clamps the inputs through its first phase as in the
* channel. The LNA's release pin is tied low, so the settling elements stay
* biased and the loop stays in the settling phase.
xbias vdd 0 vbp sasexg_bias
xrst  vdd 0 vbp vref 0 hold release sasexg_restore
xlna  vdd 0 vbp vref inp inn lna_out fb hold 0 sasexg_lna
xdrv  vdd 0 vbp lna_out out out sasexg_driver
cl    out   0  {cload}
cw    vbp   0  30f

* Voltage injection at fb breaks Cf and the settling element together.
vinjl fb      lna_out dc 0 ac 1

* starting guess, as in the channel decks
.nodeset v(xlna.gp)=0.37 v(xlna.gn)=0.37 v(lna_out)=0.37 v(fb)=0.37 v(out)=0.37

.options itl1=2000 reltol=1e-4 abstol=1e-13

.control
set num_threads=1
* Operating point from a 25 ms transient (optran, no Newton step), because at
* slow_cold Newton does not converge with the gigaohm elements. The options
* and the supply ramp are those of the channel decks.
optran 0 0 0 10u 25m 1u
op
let lna_out_mv = (v(lna_out) - v(vref)) * 1e3
echo "lna_out_mv = $&lna_out_mv"
ac dec 20 10 100meg
let loopgain = -v(lna_out) / v(fb)
let magnitude = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac lna_restore_ugf_hz when magnitude=0 fall=last
meas ac lna_restore_phase find phase at=$&lna_restore_ugf_hz
* The continuous phase from 10 Hz may have gained a whole turn below the
* crossing, so the margin is folded into -180 to 180 degrees.
let lna_restore_pm_deg = 180 + lna_restore_phase - 360 * floor((360 + lna_restore_phase) / 360)
echo "lna_restore_pm_deg = $&lna_restore_pm_deg"
.endc
.end
