sasexg cmrr bench

*******************************************************************************
* Channel
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice

vdd   vdd   0  {vdd}
vref  vref  0  {vref}

* electrodes through their source resistance, AC set by the control block
vsp   sp    0  dc {vref + eoffset/2} ac 0.5
vsn   sn    0  dc {vref - eoffset/2} ac 0.5 180
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

.options itl1=2000 reltol=1e-4 abstol=1e-13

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

* differential at the mains frequency
ac lin 1 50 50
let adm = db(v(out) / (v(sp) - v(sn)))
echo "adm_db = $&adm"

* common mode, both electrodes in phase
alter vsn acphase = 0
ac lin 1 50 50
let acm = db(v(out) / v(sp))
echo "acm_db = $&acm"
let cmrr = ac1.adm - acm
echo "cmrr_db = $&cmrr"
.endc
.end
