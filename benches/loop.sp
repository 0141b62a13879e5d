sasexg loop bench

*******************************************************************************
* Blocks joined as in the channel, both loops broken
*******************************************************************************
.include sasexg_params.spice

vdd   vdd   0  {vdd}
vref  vref  0  {vref}

vsp   sp    0  dc {vref + eoffset/2}
vsn   sn    0  dc {vref - eoffset/2}
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xbias vdd 0 vbp sasexg_bias
xlna  vdd 0 vbp vref inp inn lna_out fb hold release sasexg_lna
xrst  vdd 0 vbp vref 0 hold release sasexg_restore
xdrv  vdd 0 vbp lna_out drv_inn out sasexg_driver
cl    out   0  {cload}
cw    vbp   0  30f

* loop injection
* A series source of 0 V DC in each loop (voltage injection), so the loops stay
* closed at DC and through the power-on transient. Each sits between a low-
* impedance OTA output and a gate or capacitor node of gigaohms, so the
* loop gain is -v(before) / v(after).
vinjl fb      lna_out dc 0 ac 1
vinjd drv_inn out     dc 0 ac 0

* starting guess, as in the channel decks
.nodeset v(xlna.gp)=0.37 v(xlna.gn)=0.37 v(lna_out)=0.37 v(fb)=0.37 v(out)=0.37 v(drv_inn)=0.37
+ v(xlna.xrp_d)=0.37 v(xlna.xrp_w)=0.37 v(xlna.xrn_d)=0.37 v(xlna.xrn_w)=0.37

.options itl1=2000 reltol=1e-4 abstol=1e-13

.control
set num_threads=1
* Operating point from a 25 ms transient (optran, no Newton step), with the
* supplies ramped in 1 us and the input network starting at its nodeset
* (VREF). Both restore phases run inside it. The tight tolerances and the
* supply ramp keep the transient from failing on some mismatch samples.
optran 0 0 0 2u 25m 1u
* LNA
ac dec 20 100 100meg
let loopgain = -v(lna_out) / v(fb)
let magnitude = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac lna_ugf_hz when magnitude=0 fall=1
meas ac lna_phase find phase at=$&lna_ugf_hz
let lna_pm_deg = 180 + lna_phase
echo "lna_pm_deg = $&lna_pm_deg"

* driver
alter vinjl acmag = 0
alter vinjd acmag = 1
ac dec 20 100 100meg
let loopgain = -v(out) / v(drv_inn)
let magnitude = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac driver_ugf_hz when magnitude=0 fall=1
meas ac driver_phase find phase at=$&driver_ugf_hz
let driver_pm_deg = 180 + driver_phase
echo "driver_pm_deg = $&driver_pm_deg"
.endc
.end
