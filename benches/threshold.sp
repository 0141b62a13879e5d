sasexg threshold bench

*******************************************************************************
* Reference and restore block on a slow supply ramp, up then down
*******************************************************************************
.include sasexg_params.spice

* up to the corner's vdd in 4 ms, hold, then down to 0.5 V in 4 ms
vdd   vdd   0  pwl(0 0 4m {vdd} 5m {vdd} 9m 0.5)
vref  vref  0  {vref}

xbias vdd 0 vbp sasexg_bias
xrst  vdd 0 vbp vref 0 hold release sasexg_restore
cw    vbp   0  30f

.options itl1=2000 method=gear

.control
set num_threads=1
save v(vdd) v(xrst.ready) v(xrst.sense) v(xrst.rtail) v(vbp)
tran 2u 9m

* ready crossing half of the supply on the way up and on the way down
* The last rising crossing is taken, because below about 0.3 V the logic has
* no defined level and ready may cross early.
let trip = v(xrst.ready) - 0.5 * v(vdd)
meas tran rise_s when trip=0 rise=last
meas tran fall_s when trip=0 fall=1 td=5m
meas tran threshold_up_v find v(vdd) at=rise_s
meas tran threshold_down_v find v(vdd) at=fall_s
let hysteresis_mv = (threshold_up_v - threshold_down_v) * 1e3
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
