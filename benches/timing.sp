sasexg timing bench

*******************************************************************************
* Reference and restore block powered by a 1 us ramp
*******************************************************************************
.include sasexg_params.spice

.csparam ramp_end = 2u
.csparam half_vdd = {vdd / 2}

vdd   vdd   0  pwl(0 0 1u 0 2u {vdd})
vref  vref  0  {vref}

xbias vdd 0 vbp sasexg_bias
xrst  vdd 0 vbp vref 0 hold release sasexg_restore
cw    vbp   0  30f
ch    hold  0  100f                $ switch gates and route in the LNA core
cr    release 0 50f

.options itl1=2000 method=gear reltol=1e-4 abstol=1e-13

.control
set num_threads=1
save v(hold) v(release)
tran 2u 20m
meas tran hold_end when v(hold)=$&half_vdd fall=1
meas tran release_s when v(release)=$&half_vdd rise=1
let release_after_ramp_us = (release_s - ramp_end) * 1e6
echo "release_after_ramp_us = $&release_after_ramp_us"
let hold_ms = (hold_end - ramp_end) * 1e3
echo "hold_ms = $&hold_ms"
let settle_phase_ms = (release_s - hold_end) * 1e3
echo "settle_phase_ms = $&settle_phase_ms"
.endc
.end
