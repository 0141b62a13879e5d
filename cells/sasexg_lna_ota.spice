*******************************************************************************
* sasexg_lna_ota.spice  low-noise two-stage Miller OTA
*******************************************************************************

.subckt sasexg_lna_ota vdd vss vbp inp inn out hold

* Both inputs are held only through teraohms, so the pair is thick-oxide
* sg13_hv_pmos, which has no gate tunnelling. No thin-oxide gate may be added
* on inp or inn.
* Fingered devices are drawn with the drain strips inside (even ng), so ad
* holds only the shared inner strips. xm5 (odd ng) has one outer strip each.

* input pair, well on the common source
xm1  mirror  inn     tail    tail  sg13_hv_pmos  w=3600u  l=0.6u  ng=180  as=690p    ad=684p    ps=3709u   pd=3668.4u  $ W/L 6000, 2160 um2 for flicker, 25 S/A
xm2  stage1  inp     tail    tail  sg13_hv_pmos  w=3600u  l=0.6u  ng=180  as=690p    ad=684p    ps=3709u   pd=3668.4u  $ matches xm1

* mirror load
xm3  mirror  mirror  vss     vss   sg13_lv_nmos  w=80u    l=80u   ng=10   as=17.6p   ad=15.2p   ps=100.4u  pd=83.8u    $ 14 S/A, Vdsat 0.155 V, gm1/gm3 1.8
xm4  stage1  mirror  vss     vss   sg13_lv_nmos  w=80u    l=80u   ng=10   as=17.6p   ad=15.2p   ps=100.4u  pd=83.8u    $ matches xm3

* tail and second-stage source
xm5  tail    vbp     vdd     vdd   sg13_lv_pmos  w=50u    l=2u    ng=5    as=11p     ad=11p     ps=62.2u   pd=62.2u    $ 5 units, I1 = 5 uA, 19.7 S/A
xm7  out     vbp     vdd     vdd   sg13_lv_pmos  w=20u    l=2u    ng=2    as=6.8p    ad=3.8p    ps=41.36u  pd=20.76u   $ 2 units, W7/W5 = 2/5 = I2/I1, gm/ID of xm5

* second stage
xm6  out     stage1  vss     vss   sg13_lv_nmos  w=64u    l=80u   ng=8    as=14.56p  ad=12.16p  ps=83.64u  pd=67.04u   $ W6/(2 W3) = 2/5, density and 14 S/A of xm3

* restore clamp
* While hold is high the second stage is switched off, so the output clamp
* of sasexg_lna sinks only the 2 uA of xm7 whatever the offset.
xm8  stage1  hold    vss     vss   sg13_lv_nmos  w=1u     l=0.13u ng=1    as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* compensation
xrz   stage1  zero  vss  rppd      w=0.5u   l=96u   b=0                      $ 50 kohm, 1.4/gm6, zero in the left half plane
xcc1  zero    out        cap_cmim  w=52.3u  l=52.3u                          $ 2 x 4.1 pF, upper edge near 10 kHz
xcc2  zero    out        cap_cmim  w=52.3u  l=52.3u

* overlap neutralisation
* The gate-drain overlap of xm2 (about 0.6 pF) couples stage1 onto inp, which
* floats on Cin + Cf and acts like 8 fF across Cf. Crossed capacitors of the
* same size cancel it and load both inputs alike.
xcn   stage1  inn        cap_cmim  w=20u    l=20u                           $ cancels xm2 overlap, 0.6 pF
xcx   mirror  inp        cap_cmim  w=20u    l=20u                           $ twin of xcn, keeps inputs symmetric
.ends
