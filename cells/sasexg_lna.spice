*******************************************************************************
* sasexg_lna.spice  LNA core: OTA, capacitor array, pseudo-resistors
*******************************************************************************

.subckt sasexg_lna vdd vss vbp vref inp inn out fb hold release

* capacitor array
xcap   inp  inn  gp   gn   vref fb vss sasexg_capfb                      $ Cin = 100 Cu, Cf = 1 Cu per side

* bias of the OTA inputs
xrp    gp   vref vref vbp release vdd vss sasexg_pseudores             $ positive input held at VREF
xrn    gn   fb   vref vbp release vdd vss sasexg_pseudores             $ negative input returned to fb

* amplifier
xota   vdd  vss  vbp  gp   gn   out  hold sasexg_lna_ota

* restore switches
* hold clamps both inputs and the output to VREF, so Cf starts empty. In the
* second phase two matched settling elements return gp to VREF and gn to fb,
* so the loop stores only the OTA offset, and mains common mode reaches both
* inputs alike.
* Every thick-oxide NMOS on gp and gn sits in one isolated p-well tied to
* VREF, so its junctions on the input nodes carry no bias and no leakage.
xsp    gp   hold vref vref sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ 24 pF settles in microseconds
xsn    gn   hold vref vref sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ twin of xsp
xso    out  hold vref vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u   $ sinks the 2 uA of the second stage

* settling elements, gp to VREF and gn to fb
* Each element is one device of four units' length against a replica of
* twelve units in parallel, so it passes 1/48 of the replica current density
* and sits near 1 GOhm in weak inversion at Vds = 0. An element passes at most
* UT / R once |Vds| exceeds a few UT, so the offset is slewed in at about 25 pA.
* A single long device keeps the element free of inner nodes, which float on
* femtofarads once it is off.
xf     gp   vg   vref vref sg13_hv_nmos w=0.5u  l=8u    ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ 1/48 of the replica's W/L
xe     gn   vg   fb   vref sg13_hv_nmos w=0.5u  l=8u    ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ twin of xf

* element bias
* The replica has its source on VREF like the element, so the element sees the
* replica's Vgs. Released, vg is pulled to vss while the replica stays biased,
* so no junction of the p-well is forward biased.
* While the elements settle, xed is off across the replica's gate, so its
* leakage is taken from the replica's 1 nA. A thin-oxide device leaked 1.25 nA
* at ff, 1.32 V, 70 C and left the elements near 100 GOhm; the thick-oxide
* one leaks four decades less.
xeb    vr   vbp  vdd  vdd  sg13_lv_pmos w=1u    l=200u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u   $ 1/1000 of the unit, about 1 nA
xer    vr   vr   vref vref sg13_hv_nmos w=6u    l=2u    ng=12 as=1.29p ad=1.14p  ps=6.16u pd=4.56u   $ twelve units in parallel
xep    vg   release vr vdd  sg13_lv_pmos w=0.5u  l=0.5u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ passes the replica gate while restoring
xed    vg   release vss vss sg13_hv_nmos w=0.5u  l=5u    ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ element off, Vgs = -VREF; thick oxide, off it leaks 0.13 pA at ff 70 C
.ends
