*******************************************************************************
* sasexg_lna.spice  LNA core: OTA, capacitor array, pseudo-resistors
*******************************************************************************

.subckt sasexg_lna vdd vss vbp vref inp inn out fb hold holdb release

* capacitor array
xcap   inp  inn  gp   gn   vref fb vss sasexg_capfb                      $ Cin = 100 Cu, Cf = 1 Cu per side

* bias of the OTA inputs
xrp    gp   vref vref release sasexg_pseudores                       $ positive input held at VREF
xrn    gn   fb   vref release sasexg_pseudores                       $ negative input returned to fb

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
* Each element is two devices of eight units' length against a replica of
* twelve units, so the pair sits near 0.85 GOhm at Vds = 0. xf and xe have
* their gate on the replica voltage and pass at most UT / R once their node
* rises above VREF. Alone they rectified mains common mode, and a first phase
* that ended at a mains trough left 89 mV on the inputs at slow_cold. The
* gates of xf2 and xe2 are charged to the replica voltage in the first phase
* and then ride on their node through a capacitor, so the pair conducts
* alike both ways. Single long devices keep the elements free of inner nodes.
xf     gp   vg   vref vref sg13_hv_nmos w=0.5u  l=16u   ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ 1/96 of the replica's W/L
xe     gn   vg   fb   vref sg13_hv_nmos w=0.5u  l=16u   ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ twin of xf
xf2    gp   vgp  vref vref sg13_hv_nmos w=0.5u  l=16u   ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ gate riding on gp
xe2    gn   vgn  fb   vref sg13_hv_nmos w=0.5u  l=16u   ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ twin of xf2

* floating gates of xf2 and xe2
* Released, both gates go to vss, and the equal kicks reach gp and gn as
* common mode.
xcbp   gp   vgp  cap_cmim     w=8u    l=8u                                                        $ 0.1 pF, eight times the gate to well
xcbn   gn   vgn  cap_cmim     w=8u    l=8u                                                        $ twin of xcbp
xsbp   vgp  holdb vr  vdd  sg13_hv_pmos w=0.5u  l=2u    ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ thick oxide, holds vgp through phase 2
xsbn   vgn  holdb vr  vdd  sg13_hv_pmos w=0.5u  l=2u    ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ twin of xsbp
xdbp   vgp  release vss vss sg13_hv_nmos w=0.5u  l=5u    ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ as xed
xdbn   vgn  release vss vss sg13_hv_nmos w=0.5u  l=5u    ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u   $ twin of xdbp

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
