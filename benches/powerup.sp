sasexg power-up recovery, run by make powerup

*******************************************************************************
* Channel from zero supply for two seconds
*******************************************************************************
.include header.spice
.include ../../../benches/sasexg_params.spice
.include ../../../cells/sasexg_channel.spice
.include ../../../cells/sasexg_bias.spice
.include ../../../cells/sasexg_restore.spice
.include ../../../cells/sasexg_lna.spice
.include ../../../cells/sasexg_lna_ota.spice
.include ../../../cells/sasexg_capfb.spice
.include ../../../cells/sasexg_pseudores.spice
.include ../../../cells/sasexg_driver.spice

.csparam vref_v = {vref}

vdd   vdd   0  pwl(0 0 1u 0 2u {vdd})
vref  vref  0  {vref}

vsp   sp    0  dc {vref + eoffset/2}
vsn   sn    0  dc {vref - eoffset/2}
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

.options itl1=2000 method=gear

.control
set num_threads=1
save v(xdut.release) v(xdut.lna_out) v(out)
tran 1u 2 0 10m

* last time the LNA output is more than 10 mV from VREF
let away = abs(v(xdut.lna_out) - vref_v) gt 0.01
let recovery_ms = vecmax(away * time) * 1e3
echo "recovery_ms = $&recovery_ms"
meas tran release_s when v(xdut.release)=0.5 rise=1
let release_ms = release_s * 1e3
echo "release_ms = $&release_ms"
meas tran out_20ms find v(xdut.lna_out) at=20m
let offset_20ms_mv = (out_20ms - vref_v) * 1e3
echo "offset_20ms_mv = $&offset_20ms_mv"
meas tran out_2s find v(xdut.lna_out) at=2
let offset_2s_mv = (out_2s - vref_v) * 1e3
echo "offset_2s_mv = $&offset_2s_mv"
.endc
.end
