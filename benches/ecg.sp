sasexg synthetic ECG bench

*******************************************************************************
* First second of the synthetic ECG record through the channel
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice

vdd   vdd   0  {vdd}
vref  vref  0  {vref}

* Electrodes from the record that make ecg writes (model/ecg.py pwl), one line
* a 10 us step: time, inp, inn. The record holds the electrode offset and the
* mains common mode.
aecg  %v([sp sn]) ecg_record
.model ecg_record filesource (file="$ROOT/build/ecg/ecg_1s.txt" amploffset=[0 0] amplscale=[1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

.options itl1=2000 method=gear reltol=1e-4 abstol=1e-13

.control
set num_threads=1
* ngspice cuts trtol to 1 when the circuit holds an XSPICE device, which would
* refine the steps beyond those of the channel decks, so keep the default 7.
set xtrtol=7
* Operating point from the 25 ms optran transient of the channel decks, both
* restore phases inside it, with the electrodes at the record's first line.
if op_slow
  optran 0 0 0 10u 25m 1u
else
  optran 0 0 0 20u 25m 1u
end
tran 10u 1
let vind = v(sp) - v(sn)
write ecg.raw time v(out) vind
rusage trantime
rusage time
.endc
.end
