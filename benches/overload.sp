sasexg overload bench

*******************************************************************************
* Electrode reversal held for a minute, cleared by rst
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice

.param hold_s = 60
.csparam overload_s = {hold_s}
.param rst_s   = {20m + hold_s}
.csparam rst_at  = {rst_s}
.csparam vref_v  = {vref}

vdd   vdd   0  pwl(0 0 1u 0 2u {vdd})
vref  vref  0  {vref}

* reversal at 20 ms, after the power-on release
vsp   sp    0  pwl(0 {vref + eoffset/2} 20m {vref + eoffset/2} 20.001m {vref - eoffset/2})
vsn   sn    0  pwl(0 {vref - eoffset/2} 20m {vref - eoffset/2} 20.001m {vref + eoffset/2})
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}
vrst  rst   0  pwl(0 0 {rst_s} 0 {rst_s + 1u} {vdd} {rst_s + 11u} {vdd} {rst_s + 12u} 0)

* Step control: pulses that drive nothing but a resistor put breakpoints every
* 5 us through both restores, where the timers trip, so the long steps of the
* overload cannot jump across a trip.
vtick1 tick1 0 pulse(0 1 0 1u 1u 4u 10u 2500)
vtick2 tick2 0 pulse(0 1 {rst_s} 1u 1u 4u 10u 2500)
rtick1 tick1 0 1meg
rtick2 tick2 0 1meg

xdut  vdd 0 inp inn vref out rst sasexg_channel
cl    out   0  {cload}

.options itl1=2000 method=gear reltol=1e-4 abstol=1e-13

.control
set num_threads=1
save v(xdut.release) v(xdut.lna_out) v(out) v(xdut.xlna.gn) v(xdut.xlna.xrn_d) v(xdut.xlna.xrn_w)
* one stack time constant at tt (R Cf near 80 s) after the rst release
let stop = rst_at + 100
echo "overload_s = $&overload_s"
tran 10u $&stop 0 100m
write overload.raw v(xdut.release) v(xdut.lna_out) v(out) v(xdut.xlna.gn)

meas tran release_s when v(xdut.release)=0.6 rise=last
let settled = release_s + 1m
meas tran lna_after_rst find v(xdut.lna_out) at=$&settled
let offset_after_rst_mv = (lna_after_rst - vref_v) * 1e3
echo "offset_after_rst_mv = $&offset_after_rst_mv"
let drift = abs(v(xdut.lna_out) - vref_v) * (time gt settled)
let worst_after_rst_mv = vecmax(drift) * 1e3
echo "worst_after_rst_mv = $&worst_after_rst_mv"
meas tran lna_end find v(xdut.lna_out) at=$&stop
let offset_end_mv = (lna_end - vref_v) * 1e3
echo "offset_end_mv = $&offset_end_mv"
.endc
.end
