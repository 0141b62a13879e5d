*******************************************************************************
* sasexg_pseudores.spice  Odd pseudo-resistor on a buffered midpoint
*******************************************************************************

* Terminal a is the OTA input, b the driven node (fb, or VREF on the
* positive side). An element passes no net current under a symmetric swing
* only when its gate and well sit at the midpoint of its terminals, so the
* well node w is driven from a capacitive midpoint d through a unity buffer.
* A bootstrap of capacitors alone could not hold the well: its junction to
* the substrate leaks about 0.1 pA at 70 C, and the well sank 0.18 V below
* the terminals.

.subckt sasexg_pseudores a b vref vbp release vdd vss

* element
* With its gate and well on the midpoint the element conducts as sinh(v/2UT):
* teraohms at VREF, but megaohms with the output on a rail, which turns the
* settling loop into a unity-gain resistive loop that oscillates. The switch
* opens the element for the whole restore and closes it once released.
xm    a     w     bm    w     sg13_hv_pmos w=0.5u l=40u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ zero bias, 3 TOhm at fast_hot
xsw   bm    release b   vss   sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ on side b, which is driven

* midpoint divider
* Bottom plates face the high-impedance nodes, away from the kit's 55 mOhm
* series resistor in the plus lead. Every femtofarad from d to a node that
* does not follow costs about 1 % of the midpoint, about 1 mV of output shift
* at full swing, hence the large plates.
xcda  d     a     cap_cmim w=8u l=8u                                                               $ 97 fF, 48 fF across Cf
xcdb  b     d     cap_cmim w=8u l=8u

* DC of the midpoint
* The two feeds are mirror images, one tied to the midpoint and one to b, so
* their currents into d cancel whenever d sits halfway between VREF and b,
* and d is never pumped by the swing. Their current flows from b to VREF,
* both driven, never through a.
xfv   vref  w     d     w     sg13_hv_pmos w=0.5u l=10u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfb   b     b     d     b     sg13_hv_pmos w=0.5u l=10u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ own well on b
xdr   d     release vref w    sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds d at VREF while the restore runs

* unity buffer, d to w
xb1   x1    d     t     t     sg13_hv_pmos w=4u   l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ thick oxide, no gate current on d
xb2   w     w     t     t     sg13_hv_pmos w=4u   l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 8 um2, offset moves R by e per 27 mV
xb3   x1    x1    vss   vss   sg13_hv_nmos w=1u   l=2u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ thin oxide leaked 1 nA at fast_hot
xb4   w     x1    vss   vss   sg13_hv_nmos w=1u   l=2u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb5   t     vbp   vdd   vdd   sg13_lv_pmos w=1u   l=40u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1/200 of the unit

.ends
