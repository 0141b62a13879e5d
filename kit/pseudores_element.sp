sasexg kit check: pseudo-resistor element, DC I-V and zero-bias resistance

*******************************************************************************
* One element, wells on VREF as in sasexg_pseudores
*******************************************************************************
.include header.spice

vr    r   0  0.37
xa    a   m  m  r  sg13_hv_pmos w=1u l=10u as=0.34p ad=0.19p ps=2.68u pd=0.38u
xb    r   m  m  r  sg13_hv_pmos w=1u l=10u as=0.19p ad=0.34p ps=0.38u pd=2.68u
va    a   r  dc 0 ac 1

.control
set num_threads=1
* Each point is its own operating point, because a DC sweep carries
* unconverged femtoampere solutions from one point to the next.
foreach bias -0.2 -0.15 -0.1 -0.05 -0.02 0.02 0.05 0.1 0.15 0.2
  alter va dc = $bias
  op
  let current = -i(va)
  echo "iv_point = $bias $&current"
end

* zero-bias resistance from the small-signal conductance
alter va dc = 0
ac lin 1 1u 1u
let element_r0_tohm = 1e-12 / real(-i(va))
echo "element_r0_tohm = $&element_r0_tohm"
.endc
.end
