sasexg thd bench

*******************************************************************************
* Channel
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice
.include sasexg_nodeset.spice

vdd   vdd   0  {vdd}
vref  vref  0  {vref}

* 2.5 mVpp differential at 100 Hz on the electrode offset
vsp   sp    0  dc {vref + eoffset/2} sin({vref + eoffset/2} {atone/2} {ftone} 0 0 0)
vsn   sn    0  dc {vref - eoffset/2} sin({vref - eoffset/2} {atone/2} {ftone} 0 0 180)
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

.options itl1=2000 method=gear

.control
* Operating point from a 25 ms transient (optran with no Newton step). The
* supplies are on from the start, the input network starts at its nodeset
* (VREF), and the restore holds it there until the timer releases. At
* slow_cold Newton finds no point for the teraohm input nodes, and its
* fallback leaves them off VREF.
optran 0 0 0 1u 25m 1u
tran 10u 60m
write thd.raw time v(out) v(vref)
.endc
.end
