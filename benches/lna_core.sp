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
+ v(xlna.xrp_d)=0.37 v(xlna.xrp_w)=0.37 v(xlna.xrn_d)=0.37 v(xlna.xrn_w)=0.37
+ v(xlna.xrp_bm)=0.37 v(xlna.xrn_bm)=0.37 v(xlna.xrp_t)=0.8 v(xlna.xrn_t)=0.8 v(xlna.xrp_x1)=0.45 v(xlna.xrn_x1)=0.45

* 10 aF on every node (cshunt): without it the operating-point transient of
* the extracted core went to NaN at fast_hot.
.options itl1=2000 reltol=1e-4 abstol=1e-13 cshunt=1e-17

.control
set num_threads=1

* Operating point from a 25 ms transient with no Newton step, long enough for
* the restore to release (about 9 ms at tt, later at slow corners). The tight
* tolerances, the supply ramp and the steps of the channel decks keep the
* transient from failing.
if op_slow
  optran 0 0 0 10u 25m 1u
else
  optran 0 0 0 20u 25m 1u
end
ac dec 10 10 1k
let vind = v(sp) - v(sn)
let gain = db(v(out) / vind)
meas ac gain_db find gain at=100
.endc
.end
