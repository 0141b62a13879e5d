sasexg thd bench

*******************************************************************************
* Channel
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice

vdd   vdd   0  {vdd}
vref  vref  0  {vref}

* 2.5 mVpp differential at 100 Hz on the electrode offset
vsp   sp    0  dc {vref + eoffset/2} sin({vref + eoffset/2} {atone/2} {ftone} 0 0 0)
vsn   sn    0  dc {vref - eoffset/2} sin({vref - eoffset/2} {atone/2} {ftone} 0 0 180)
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

.options itl1=2000 method=gear reltol=1e-4 abstol=1e-13

.control
set num_threads=1
* Operating point from a 25 ms transient (optran, no Newton step), with the
* supplies ramped in 1 us from every node at zero, as at a power-on. Both
* restore phases run inside it and bring the input network to VREF. The
* tight tolerances and the supply ramp keep the transient from failing on
* some mismatch samples.
if op_slow
  optran 0 0 0 10u 25m 1u
else
  optran 0 0 0 20u 25m 1u
end
tran 10u 60m
write thd.raw time v(out) v(vref)
.endc
.end
