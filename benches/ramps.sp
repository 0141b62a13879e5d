sasexg ramps bench

*******************************************************************************
* Channel powered by a slow or fast ramp, or by a supply drop
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice

* drop_us = 0: one ramp from zero. Otherwise the supply falls to dip_v 30 ms
* after the ramp, stays there for drop_us and comes back in 1 us.
.param ramp_us = 1
.param drop_us = 0
.param dip_v   = 0
.param ramp_s  = {ramp_us * 1u}
.param drop_s  = {max(drop_us, 1) * 1u}
.param fall_s  = {1u + ramp_s + 30m}
.csparam ramp_end = {drop_us > 0 ? fall_s + drop_s + 2u : 1u + ramp_s}
.csparam vref_v   = {vref}
* Largest step 2 us at 1.32 V and 1.08 V and 4 us at 1.2 V, or a
* ten-thousandth of the ramp: with 2 us everywhere the 10 ms ramp stopped at
* tt, and with 4 us the 1 us ramp and the drop stopped at fast_hot (Design
* Failure Notes, notes 6.8 and 8.9).
.csparam step_max = {max(vdd > 1.3 || vdd < 1.1 ? 2u : 4u, ramp_s / 10000)}

vdd   vdd   0  pwl(0 0 1u 0 {1u + ramp_s} {vdd} {fall_s} {vdd} {fall_s + 1u} {drop_us > 0 ? dip_v : vdd}
+                {fall_s + 1u + drop_s} {drop_us > 0 ? dip_v : vdd} {fall_s + 2u + drop_s} {vdd})
vref  vref  0  {vref}

vsp   sp    0  dc {vref + eoffset/2}
vsn   sn    0  dc {vref - eoffset/2}
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

.options itl1=2000 method=gear reltol=1e-4 abstol=1e-13

.control
set num_threads=1
save v(vdd) v(xdut.release) v(xdut.lna_out) v(out) @n.xdut.xdrv.xm5.nsg13_lv_pmos[ids]
let stop = ramp_end + 20m
let settled = stop - 10u
tran $&step_max $&stop 0 $&step_max
write ramps.raw v(vdd) v(xdut.release) v(xdut.lna_out) v(out)

* The last release and the supply there, and the channel 20 ms after the
* ramp. After a drop, a release later than the supply's return shows that the
* restore ran again.
meas tran release_s when v(xdut.release)=0.6 rise=last
meas tran vdd_at_release_v find v(vdd) at=release_s
let release_after_ramp_ms = (release_s - ramp_end) * 1e3
echo "release_after_ramp_ms = $&release_after_ramp_ms"
meas tran lna_v find v(xdut.lna_out) at=$&settled
let lna_offset_mv = abs(lna_v - vref_v) * 1e3
echo "lna_offset_mv = $&lna_offset_mv"
meas tran out_v find v(out) at=$&settled
let out_offset_mv = abs(out_v - vref_v) * 1e3
echo "out_offset_mv = $&out_offset_mv"
meas tran tail find @n.xdut.xdrv.xm5.nsg13_lv_pmos[ids] at=$&settled
let tail_ua = tail * 1e6
echo "tail_ua = $&tail_ua"
.endc
.end
