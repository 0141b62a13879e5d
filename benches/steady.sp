sasexg steady bench

*******************************************************************************
* Channel under a tone held for seconds
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice

* The thd bench's stimulus, or a full-swing tone with tone_vpp = 3m, held for
* hold_s. Only the output and VREF are saved.
.param tone_vpp = 2.5m
.param hold_s   = 7.5
.csparam hold_s = {hold_s}

vdd   vdd   0  {vdd}
vref  vref  0  {vref}

vsp   sp    0  dc {vref + eoffset/2} sin({vref + eoffset/2} {tone_vpp/4} {ftone} 0 0 0)
vsn   sn    0  dc {vref - eoffset/2} sin({vref - eoffset/2} {tone_vpp/4} {ftone} 0 0 180)
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

* 10 aF on every node (cshunt): without it the operating-point transient of
* the schematic core stopped at its first step at fast_hot.
.options itl1=2000 method=gear reltol=1e-4 abstol=1e-13 cshunt=1e-17

.control
set num_threads=1
save v(out) v(vref)
if op_slow
  optran 0 0 0 10u 25m 1u
else
  optran 0 0 0 20u 25m 1u
end
tran 20u $&hold_s 0 20u
write steady.raw time v(out) v(vref)
.endc
.end
