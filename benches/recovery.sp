sasexg recovery bench

*******************************************************************************
* 300 mV electrode step without rst, followed until the output is back
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice

.param stop_s = 20000
.csparam stop    = {stop_s}
.csparam vref_v  = {vref}

vdd   vdd   0  pwl(0 0 1u 0 2u {vdd})
vref  vref  0  {vref}

* 300 mV step on one electrode at 20 ms, after the power-on release
vsp   sp    0  pwl(0 {vref + eoffset/2} 20m {vref + eoffset/2} 20.001m {vref + eoffset/2 + 0.3})
vsn   sn    0  dc {vref - eoffset/2}
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

* Step control: a pulse that drives nothing but a resistor puts breakpoints
* every 5 us through the power-on restore, where the timers trip, so the
* long steps of the recovery cannot jump across a trip.
vtick tick  0  pulse(0 1 0 1u 1u 4u 10u 2500)
rtick tick  0  1meg

xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

.options itl1=2000 method=gear reltol=1e-4 abstol=1e-13

.control
set num_threads=1
save v(xdut.lna_out) v(out)
tran 10u $&stop 0 1
write recovery.raw v(xdut.lna_out) v(out)

* back inside the output window of VREF +/- 150 mV
let away = abs(v(xdut.lna_out) - vref_v) gt 0.15
let recovery_s = vecmax(away * time)
echo "recovery_s = $&recovery_s"
meas tran lna_end find v(xdut.lna_out) at=$&stop
let offset_end_mv = (lna_end - vref_v) * 1e3
echo "offset_end_mv = $&offset_end_mv"
.endc
.end
