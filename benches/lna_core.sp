sasexg lna_core bench

*******************************************************************************
* LNA core with its feedback closed on the output
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_bias.spice
.include ../cells/sasexg_lna.spice

vdd      vdd      0  {vdd}
vref     vref     0  {vref}

* restore sequence
* A 1 ms RC from vdd times the power-on restore: hold clamps the inputs and
* the output until 0.7 ms, the settling elements run until 2.3 ms, then both
* are released. In DC the RC node sits at vdd, so the AC sweep sees the
* released state that the transient ends in.
rtimer   timer    vdd  1meg
ctimer   timer    0    1n
bhold    hold     0    v = v(vdd) / (1 + exp((v(timer) - 0.5 * v(vdd)) / 0.01))
brelease release  0    v = v(vdd) / (1 + exp((0.9 * v(vdd) - v(timer)) / 0.005))

* electrodes through their source resistance, both at VREF
vsp   sp    0  dc {vref} ac 0.5
vsn   sn    0  dc {vref} ac 0.5 180
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xbias vdd 0 vbp sasexg_bias
xlna  vdd 0 vbp vref inp inn out out hold release sasexg_lna

* The OTA inputs are held only through teraohms, so every node of the input
* network starts at VREF.
.nodeset v(xlna.gp)=0.37 v(xlna.gn)=0.37 v(out)=0.37
+ v(xlna.xrp.n1)=0.37 v(xlna.xrp.n2)=0.37 v(xlna.xrp.n3)=0.37
+ v(xlna.xrp.m1)=0.37 v(xlna.xrp.m2)=0.37 v(xlna.xrp.m3)=0.37 v(xlna.xrp.m4)=0.37
+ v(xlna.xrn.n1)=0.37 v(xlna.xrn.n2)=0.37 v(xlna.xrn.n3)=0.37
+ v(xlna.xrn.m1)=0.37 v(xlna.xrn.m2)=0.37 v(xlna.xrn.m3)=0.37 v(xlna.xrn.m4)=0.37

.options itl1=2000

.control
set num_threads=1

* operating point from a 10 ms transient with no Newton step, as in the ac bench
optran 0 0 0 10u 10m 0
ac dec 10 10 1k
let vind = v(sp) - v(sn)
let gain = db(v(out) / vind)
meas ac gain_db find gain at=100
.endc
.end
