*******************************************************************************
* sasexg_restore.spice  Two-phase power-on restore for the LNA
*******************************************************************************

.subckt sasexg_restore vdd vss vbp vref rst hold release

*******************************************************************************
* Ready detector
*******************************************************************************
* A replica of the LNA input stage: a tail from vbp into a thick-oxide PMOS
* with its gate on VREF at the pair's current density. Its current reaches
* the sense node only once the reference runs and vdd leaves the replica tail
* saturated, so the threshold tracks the supply that the LNA needs. The
* replica gate sits about 80 mV above VREF, the common mode that a release
* can leave on the LNA inputs.
xd1  rtail    vbp      vdd      vdd    sg13_lv_pmos w=10u   l=8u   ng=1  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ quarter unit, same Vsd,sat as the LNA tail
xd2  rdrain   rgate    rtail    rtail  sg13_hv_pmos w=360u  l=0.6u ng=18 as=72.2p  ad=68.4p  ps=380.6u pd=367.6u  $ W/L 600 at 0.25 uA, density of the LNA pair
xd11 rgate    vbp      vdd      vdd    sg13_lv_pmos w=10u   l=8u   ng=1  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ quarter unit into the gate resistor
xd12 rgate    vref     vss             rppd         w=0.5u  l=615u b=0                                          $ 320 kOhm, gate 80 mV above VREF for the common mode at the inputs
xd3  rdrain   rdrain   vss      vss    sg13_lv_nmos w=2u    l=2u   ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xd4  sense    rdrain   vss      vss    sg13_lv_nmos w=2u    l=2u   ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ copies the replica current

* reference against the replica
xd5  sense    vbp      vdd      vdd    sg13_lv_pmos w=10u   l=27u  ng=1  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ 0.3 of the replica, held while ready
xd6  hyst     vbp      vdd      vdd    sg13_lv_pmos w=10u   l=27u  ng=1  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u  $ another 0.3 until ready, the hysteresis
xd7  sense    ready    hyst     vdd    sg13_lv_pmos w=1u    l=0.5u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xd8  sense    vss      vdd      vdd    sg13_lv_pmos w=0.15u l=200u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ holds sense high while the reference is off
xd13 sense    vss      cap_cmim        w=25u   l=25u                                                            $ 1 pF, a dip must last about 10 us to clear

* ready = not sense
xd9  ready    sense    vdd      vdd    sg13_lv_pmos w=0.3u  l=1u   ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xd10 ready    sense    vss      vss    sg13_lv_nmos w=0.3u  l=1u   ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

*******************************************************************************
* Start condition
*******************************************************************************
* clear = not (ready and not rst); it empties timer 1 and so timer 2
xg1  clear    rstb     vdd      vdd    sg13_lv_pmos w=0.6u  l=0.5u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u
xg2  clear    ready    gmid     vss    sg13_lv_nmos w=0.6u  l=0.5u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u
xg3  gmid     rstb     vss      vss    sg13_lv_nmos w=0.6u  l=0.5u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u
xg4  clear    ready    vdd      vdd    sg13_lv_pmos w=0.6u  l=0.5u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u
xg5  rstb     rst      vdd      vdd    sg13_lv_pmos w=0.6u  l=0.5u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u
xg6  rstb     rst      vss      vss    sg13_lv_nmos w=0.3u  l=0.5u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

*******************************************************************************
* Phase 1 timer
*******************************************************************************
xt1  t1       vbp      vdd      vdd    sg13_lv_pmos w=1u    l=200u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ 1/1000 of the unit, about 1.2 nA
xc1  t1       vss      cap_cmim        w=36.4u l=36.4u                                                          $ 2 pF, about 1 ms at tt
xt1r t1       clear    vss      vss    sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ thick oxide, no leakage into the timer
xt1c run1     t1       vdd      vss    sasexg_restore_cmp

*******************************************************************************
* Phase 2 timer
*******************************************************************************
xt2  t2       vbp      vdd      vdd    sg13_lv_pmos w=1u    l=200u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xc2  t2       vss      cap_cmim        w=103u  l=103u                                                           $ 16 pF, offset slewing plus five R Cf
xt2r t2       hold     vss      vss    sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ held empty through phase 1
xt2c run2     t2       vdd      vss    sasexg_restore_cmp

*******************************************************************************
* Outputs
*******************************************************************************
* The output drivers are long, so hold and release switch in about a
* microsecond. Soft edges inject less charge into the input nodes, and
* ngspice steps through them without collapsing its time step.
xo1  holdb    run1     vdd      vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u
xo2  holdb    run1     vss      vss    sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xo3  hold     holdb    vdd      vdd    sg13_lv_pmos w=1u    l=2u   ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xo4  hold     holdb    vss      vss    sg13_lv_nmos w=0.5u  l=2u   ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xo5  release  run2     vdd      vdd    sg13_lv_pmos w=1u    l=2u   ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xo6  release  run2     vss      vss    sg13_lv_nmos w=0.5u  l=2u   ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* wire load estimate
cw_hold    hold    vss  20f                                                $ to the LNA core
cw_release release vss  20f
cw_ready   ready   vss  5f
cw_clear   clear   vss  5f
cw_rstb    rstb    vss  5f
cw_t1      t1      vss  5f
cw_run1    run1    vss  20f
cw_run2    run2    vss  20f
cw_t2      t2      vss  5f
cw_holdb   holdb   vss  5f
.ends

*******************************************************************************
* Timer comparator
*******************************************************************************
* Thin-oxide gates tunnel 0.5 nA/um2 at 1.2 V (4.4 nA/um2 fast_hot), so the
* timer node carries only 0.075 um2 of NMOS gate. At the trip the latch pulls
* the timer to vdd, which ends the crowbar current of the slow crossing and
* makes the tripped state the only DC solution at full vdd.
.subckt sasexg_restore_cmp running timer vdd vss
xm2  running  timer    vdd      vdd    sg13_lv_pmos w=0.15u l=2u   ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ trip 0.46 to 0.55 vdd
xm3  running  timer    limit    vss    sg13_lv_nmos w=0.15u l=0.5u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ small gate, little tunnelling
xm4  limit    vdd      vss      vss    sg13_lv_nmos w=0.15u l=40u  ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ crowbar limit, 0.28 uA at tt
xm5  timer    running  vdd      vdd    sg13_lv_pmos w=0.15u l=40u  ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ latches the timer high after the trip
xc1  running  vdd      cap_cmim        w=7u    l=7u                                                             $ 74 fF, running follows a fast ramp
.ends
