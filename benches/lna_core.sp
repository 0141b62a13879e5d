sasexg lna_core bench

*******************************************************************************
* LNA core with its feedback closed on the output
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_bias.spice
.include ../cells/sasexg_restore.spice
.include ../cells/sasexg_lna.spice

vdd      vdd      0  {vdd}
vref     vref     0  {vref}

* electrodes through their source resistance, both at VREF
vsp   sp    0  dc {vref} ac 0.5
vsn   sn    0  dc {vref} ac 0.5 180
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xbias vdd 0 vbp sasexg_bias
xrst  vdd 0 vbp vref 0 hold release sasexg_restore
xlna  vdd 0 vbp vref inp inn out out hold release sasexg_lna

* The OTA inputs are held only through teraohms, so every node of the input
* network starts at VREF.
.nodeset v(xlna.gp)=0.37 v(xlna.gn)=0.37 v(out)=0.37
+ v(xlna.xrp_n1)=0.37 v(xlna.xrp_n2)=0.37 v(xlna.xrp_n3)=0.37
+ v(xlna.xrp_m1)=0.37 v(xlna.xrp_m2)=0.37 v(xlna.xrp_m3)=0.37 v(xlna.xrp_m4)=0.37
+ v(xlna.xrn_n1)=0.37 v(xlna.xrn_n2)=0.37 v(xlna.xrn_n3)=0.37
+ v(xlna.xrn_m1)=0.37 v(xlna.xrn_m2)=0.37 v(xlna.xrn_m3)=0.37 v(xlna.xrn_m4)=0.37

.options itl1=2000 reltol=1e-4 abstol=1e-13

.control
set num_threads=1

* Operating point from a 25 ms transient with no Newton step, long enough for
* the restore to release (about 9 ms at tt, later at slow corners). The tight
* tolerances and the supply ramp keep the transient from failing.
optran 0 0 0 10u 25m 1u
ac dec 10 10 1k
let vind = v(sp) - v(sn)
let gain = db(v(out) / vind)
meas ac gain_db find gain at=100
.endc
.end
