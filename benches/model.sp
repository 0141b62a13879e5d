sasexg model bench, block figures of one corner

*******************************************************************************
* Channel
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice

* Device probes of the driver, which is not drawn. The model bench writes
* this file.
.include model_probes.spice
.save all

vdd   vdd   0  {vdd}
vref  vref  0  {vref}

* electrodes through their source resistance
vsp   sp    0  dc {vref + eoffset/2} ac  0.5
vsn   sn    0  dc {vref - eoffset/2} ac 0.5 180
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

.options itl1=2000 reltol=1e-4 abstol=1e-13

.control
set num_threads=1
* Operating point from the 25 ms transient of the channel decks, both
* restore phases inside it.
if op_slow
  optran 0 0 0 10u 25m 1u
else
  optran 0 0 0 20u 25m 1u
end
op
write model_op.raw

* transfer from 10 uHz, differential
ac dec 20 10u 1meg
let vind = v(sp) - v(sn)
write model_ac.raw frequency v(out) vind v(xdut.xlna.gp) v(inp)

* common mode at the mains frequency
alter vsn acphase = 0
ac lin 1 50 50
write model_cm.raw frequency v(out) v(sp)
alter vsn acphase = 180

* output noise density; both source resistors are in the circuit
noise v(out) vsp dec 10 0.5 2k 1
setplot
setplot previous
write model_noise.raw frequency onoise_spectrum
.endc
.end
