sasexg psrr bench

*******************************************************************************
* Channel, differential gain against the gain from vdd
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice

vdd   vdd   0  dc {vdd} ac 0
vref  vref  0  {vref}

* electrodes through their source resistance
vsp   sp    0  dc {vref + eoffset/2} ac 0.5
vsn   sn    0  dc {vref - eoffset/2} ac 0.5 180
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

.options itl1=2000 reltol=1e-4 abstol=1e-13

.control
set num_threads=1

* Operating point as in the ac deck, from a 25 ms optran transient through
* both restore phases. The teraohm input nodes have no Newton solution of
* their own. Each ac analysis repeats this transient.
if op_slow
  optran 0 0 0 10u 25m 1u
else
  optran 0 0 0 20u 25m 1u
end

* differential gain
ac dec 20 10 10k
meas ac gain_50hz_db find vdb(out) at=50
meas ac gain_1khz_db find vdb(out) at=1k
set gain_50hz = $&gain_50hz_db
set gain_1khz = $&gain_1khz_db

* gain from the supply
alter vsp acmag = 0
alter vsn acmag = 0
alter vdd acmag = 1
ac dec 20 10 10k
meas ac supply_50hz_db find vdb(out) at=50
meas ac supply_1khz_db find vdb(out) at=1k

let psrr_50hz_db = $gain_50hz - supply_50hz_db
let psrr_1khz_db = $gain_1khz - supply_1khz_db
echo "psrr_50hz_db = $&psrr_50hz_db"
echo "psrr_1khz_db = $&psrr_1khz_db"
.endc
.end
