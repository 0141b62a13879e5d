sasexg model bench, settling element in its restore state

*******************************************************************************
* Settling element and its replica bias
*******************************************************************************
.include sasexg_params.spice

* The element's devices are the schematic's, copied by the model bench from
* sasexg_lna, because DC conduction does not depend on extracted capacitance.
.include model_element_devices.spice

vdd   vdd   0  {vdd}
vss   vss   0  0
vref  vref  0  {vref}
vrel  release 0 0                  $ settling phase
vgp   gp    0  {vref + 1m}

xbias vdd vss vbp sasexg_bias

.options itl1=2000 reltol=1e-4 abstol=1e-16

.control
set num_threads=1
op
let settle_ohm = 1m / abs(i(vgp))
echo "settle_ohm = $&settle_ohm"
.endc
.end
