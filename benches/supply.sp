sasexg supply bench

*******************************************************************************
* Channel at rest
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice

vdd   vdd   0  {vdd}
vref  vref  0  {vref}

vsp   sp    0  dc {vref + eoffset/2}
vsn   sn    0  dc {vref - eoffset/2}
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

.options itl1=2000 method=gear reltol=1e-4 abstol=1e-13 cshunt=1e-17

.control
set num_threads=1
* Operating point from a 25 ms transient that runs both restore phases, as in
* the other channel decks, then the idle current from a short transient, so a
* wrongly converged point shows up.
optran 0 0 0 10u 25m 1u
tran 1u 200u
meas tran idd avg i(vdd) from=100u to=200u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
