sasexg restore bench

*******************************************************************************
* Channel powered from zero, then an electrode flip cleared by rst
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice

.param ramp_us = 1
.param mains_phase_deg = 90
.csparam mains_phase = {mains_phase_deg}
.csparam ramp_end = {(1 + ramp_us) * 1u}
.csparam long_ramp = {ramp_us > 1 ? 1 : 0}
.csparam half_vdd = {vdd / 2}
.csparam vref_v   = {vref}
.csparam fmains_hz = {fmains}
.csparam amains_v  = {amains}

* supply ramp after a flat microsecond at zero
vdd   vdd   0  pwl(0 0 1u 0 {(1 + ramp_us) * 1u} {vdd})
vref  vref  0  {vref}

* electrodes: DC offset, then a reversal at 32 ms, a 0.6 V differential step
* that saturates the LNA, with mains common mode in series
vsp   sp    cm pwl(0 {vref + eoffset/2} 32m {vref + eoffset/2} 32.001m {vref - eoffset/2})
vsn   sn    cm pwl(0 {vref - eoffset/2} 32m {vref - eoffset/2} 32.001m {vref + eoffset/2})
vcm   cm    0  sin(0 {amains} {fmains} 0 0 0)
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}
vrst  rst   0  pwl(0 0 32.01m 0 32.011m {vdd} 32.02m {vdd} 32.021m 0)

xdut  vdd 0 inp inn vref out rst sasexg_channel
cl    out   0  {cload}

.options itl1=2000 method=gear reltol=1e-4 abstol=1e-13

.control
set num_threads=1
save v(vdd) v(xdut.hold) v(xdut.release) v(xdut.lna_out) v(out) v(cm) v(xdut.xlna.gp) v(xdut.xlna.gn) @n.xdut.xdrv.xm5.nsg13_lv_pmos[ids]

* first pass finds the power-on release
tran 2u 16m
meas tran release_first when v(xdut.release)=$&half_vdd rise=1

* A slow ramp is judged on its release alone, so its run ends here.
if long_ramp
  let release_after_ramp_us = (release_first - ramp_end) * 1e6
  echo "release_after_ramp_us = $&release_after_ramp_us"
  quit
end

* Second pass with the mains phase set so that the release falls on its peak
* (mains_phase_deg = 90), where the inputs store the most common mode, or on
* a zero crossing (0).
let phase_deg = mains_phase - 360 * fmains_hz * release_first
alter @vcm[sin] = [ 0 $&amains_v $&fmains_hz 0 0 $&phase_deg ]
* The zero-crossing run is judged on its power-on release alone and stops
* 20.5 ms after it, before the reversal; the peak run goes on through the
* reversal and rst.
if mains_phase < 45
  let stop = release_first + 20.5m
else
  let stop = 52m
end
tran 2u $&stop
write restore.raw v(vdd) v(xdut.hold) v(xdut.release) v(xdut.lna_out) v(out) v(cm)

* power-on release
meas tran hold_end when v(xdut.hold)=$&half_vdd fall=1
meas tran release_s when v(xdut.release)=$&half_vdd rise=1
let release_after_ramp_us = (release_s - ramp_end) * 1e6
echo "release_after_ramp_us = $&release_after_ramp_us"
let settle_phase_ms = (release_s - hold_end) * 1e3
echo "settle_phase_ms = $&settle_phase_ms"
meas tran cm_at_release find v(cm) at=release_s
let cm_at_release_mv = cm_at_release * 1e3
echo "cm_at_release_mv = $&cm_at_release_mv"

* input common mode over the mains cycle after the release
let after = release_s + 20m
meas tran input_high max v(xdut.xlna.gp) from=release_s to=$&after
meas tran input_low min v(xdut.xlna.gp) from=release_s to=$&after
let input_cm_peak_mv = max(input_high - vref_v, vref_v - input_low) * 1e3
echo "input_cm_peak_mv = $&input_cm_peak_mv"

* channel 1 ms after the power-on release
let settled = release_s + 1m
meas tran lna_power_on_v find v(xdut.lna_out) at=$&settled
let power_on_offset_mv = abs(lna_power_on_v - vref_v) * 1e3
echo "power_on_offset_mv = $&power_on_offset_mv"
meas tran out_power_on_v find v(out) at=$&settled
let power_on_out_offset_mv = abs(out_power_on_v - vref_v) * 1e3
echo "power_on_out_offset_mv = $&power_on_out_offset_mv"
meas tran tail_power_on find @n.xdut.xdrv.xm5.nsg13_lv_pmos[ids] at=$&settled
let tail_power_on_ua = tail_power_on * 1e6
echo "tail_power_on_ua = $&tail_power_on_ua"
if mains_phase < 45
  quit
end

* channel 1 ms after the release that follows rst
meas tran rst_release_s when v(xdut.release)=$&half_vdd rise=2
let rst_restore_ms = (rst_release_s - 32.01m) * 1e3
echo "rst_restore_ms = $&rst_restore_ms"
let settled = rst_release_s + 1m
meas tran lna_rst_v find v(xdut.lna_out) at=$&settled
let rst_offset_mv = abs(lna_rst_v - vref_v) * 1e3
echo "rst_offset_mv = $&rst_offset_mv"
meas tran tail_rst find @n.xdut.xdrv.xm5.nsg13_lv_pmos[ids] at=$&settled
let tail_rst_ua = tail_rst * 1e6
echo "tail_rst_ua = $&tail_rst_ua"
.endc
.end
