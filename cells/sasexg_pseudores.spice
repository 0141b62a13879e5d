*******************************************************************************
* sasexg_pseudores.spice  Pseudo-resistor stack, four MOS-bipolar elements
*******************************************************************************

* Each element is two sg13_hv_pmos back to back with gate and source on the
* element's middle node. The wells go to the nw pin (VREF), never to a node held
* through the stack, because a floating well's substrate leakage would have to
* flow through the stack and would pull the input node far off VREF.

.subckt sasexg_pseudores a b nw

* element 1
xm1a a     m1 m1 nw sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.19p ps=2.68u pd=0.38u  $ 1/10 um thick oxide, no gate current
xm1b n1    m1 m1 nw sg13_hv_pmos w=1u l=10u ng=1 as=0.19p ad=0.34p ps=0.38u pd=2.68u  $ mirror half, shares the middle diffusion

* element 2
xm2a n1    m2 m2 nw sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.19p ps=2.68u pd=0.38u
xm2b n2    m2 m2 nw sg13_hv_pmos w=1u l=10u ng=1 as=0.19p ad=0.34p ps=0.38u pd=2.68u

* element 3
xm3a n2    m3 m3 nw sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.19p ps=2.68u pd=0.38u
xm3b n3    m3 m3 nw sg13_hv_pmos w=1u l=10u ng=1 as=0.19p ad=0.34p ps=0.38u pd=2.68u

* element 4
xm4a n3    m4 m4 nw sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.19p ps=2.68u pd=0.38u  $ four elements for 1.8 TOhm at fast_hot
xm4b b     m4 m4 nw sg13_hv_pmos w=1u l=10u ng=1 as=0.19p ad=0.34p ps=0.38u pd=2.68u

* The shared NWell's junction to the substrate loads only VREF and vss, so
* it is left out of the netlist.
.ends
