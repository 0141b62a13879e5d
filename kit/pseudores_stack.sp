sasexg kit check: zero-bias resistance of the pseudo-resistor stack

*******************************************************************************
* sasexg_pseudores between VREF and a test source
*******************************************************************************
.include header.spice
.include ../../../cells/sasexg_pseudores.spice
.options abstol=1e-18

vr    r   0  0.37
vrel  rel 0  1.2
xs    a   r  r  rel sasexg_pseudores                 $ released: the reset switches are off
va    a   r  dc 0 ac 1

.control
set num_threads=1
ac lin 1 1u 1u
let stack_r0_tohm = 1e-12 / real(-i(va))
echo "stack_r0_tohm = $&stack_r0_tohm"
op
let stack_offset_fa = -i(va) * 1e15
echo "stack_offset_fa = $&stack_offset_fa"

* current with the loop open and the output at a rail
alter va dc = 0.4
op
let stack_400mv_fa = -i(va) * 1e15
echo "stack_400mv_fa = $&stack_400mv_fa"
alter va dc = -0.3
op
let stack_minus_300mv_fa = i(va) * 1e15
echo "stack_minus_300mv_fa = $&stack_minus_300mv_fa"
.endc
.end
