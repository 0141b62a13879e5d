*******************************************************************************
* sasexg_pseudores.spice  Pseudo-resistor stack, four MOS-bipolar elements
*******************************************************************************

* Each element is two sg13_hv_pmos back to back with gate and source on the
* element's middle node. The wells go to the nw pin (VREF), never to a node held
* through the stack, because a floating well's substrate leakage would have to
* flow through the stack and would pull the input node far off VREF.

.subckt sasexg_pseudores a b nw release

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

* inner-node reset
* An overload or the edge of a restore drives an element far from zero bias,
* where it conducts, and its inner nodes follow by hundreds of millivolts.
* Back at zero bias they drain onto the input node over tens of seconds and
* move the output by up to 87 mV (tt, 5 s reversal). While the restore runs
* (release low) each inner node is held at the well's VREF; a switch is p+ in
* the stack's own well, so it adds no other kind of junction. With its gate at
* 0 V (Vgs = -VREF) it is in weak inversion, 0.35 nS at ss and 0 C, which
* empties 30 fF within a millisecond; released, Vgs = VDD - VREF turns it off.
xr1    m1    release nw nw sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ smallest thick-oxide switch, fC of charge at its edge
xr2    n1    release nw nw sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr3    m2    release nw nw sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr4    n2    release nw nw sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr5    m3    release nw nw sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr6    n3    release nw nw sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr7    m4    release nw nw sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The shared NWell's junction to the substrate loads only VREF and vss, so
* it is left out of the netlist.
.ends
