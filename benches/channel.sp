sasexg channel bench

*******************************************************************************
* Channel
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice

vdd   vdd   0  {vdd}
vref  vref  0  {vref}

* tone, electrode offset and mains common mode
vtp   sp    mp dc {vref + eoffset/2} sin({vref + eoffset/2} {atone/2} {ftone} 0 0 0)
vtn   sn    mn dc {vref - eoffset/2} sin({vref - eoffset/2} {atone/2} {ftone} 0 0 180)
vmp   mp    0  dc 0 sin(0 {amains} {fmains} 0 0 0)
vmn   mn    0  dc 0 sin(0 {amains} {fmains} 0 0 0)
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
tran 10u 50m
let vind = v(sp) - v(sn)
write channel.raw time v(out) vind

* output offsets where the operating point left them, 25 ms after power-on
let lna_offset_mv = abs(v(xdut.lna_out)[0] - v(vref)[0]) * 1e3
echo "lna_offset_mv = $&lna_offset_mv"
let out_offset_mv = abs(v(out)[0] - v(vref)[0]) * 1e3
echo "out_offset_mv = $&out_offset_mv"
.endc
.end
