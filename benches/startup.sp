sasexg startup bench

*******************************************************************************
* Channel powered from zero
*******************************************************************************
.include sasexg_params.spice

.param ramp_us = 1
.csparam ramp_end = {(1 + ramp_us) * 1u}

* supply ramp after a flat microsecond at zero
vdd   vdd   0  pwl(0 0 1u 0 {(1 + ramp_us) * 1u} {vdd})
vref  vref  0  {vref}

vsp   sp    0  dc {vref + eoffset/2}
vsn   sn    0  dc {vref - eoffset/2}
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

* Blocks joined as in the channel. The LNA core draws its supply through an
* ammeter, because its tail current cannot be probed once the core is drawn.
xbias vdd      0 vbp sasexg_bias
vilna vdd      vdd_lna 0
xlna  vdd_lna  0 vbp vref inp inn lna_out lna_out hold release sasexg_lna
xrst  vdd      0 vbp vref 0 hold release sasexg_restore
xdrv  vdd      0 vbp lna_out out out sasexg_driver
cl    out      0 {cload}
cw    vbp      0 30f

.options itl1=2000 method=gear

.control
set num_threads=1
* reference branches and both tails
save v(vdd) @n.xbias.xm3.nsg13_lv_pmos[ids] @n.xbias.xm4.nsg13_lv_pmos[ids]
+ i(vilna) @n.xdrv.xm5.nsg13_lv_pmos[ids]
let stop = ramp_end + 400u
tran 0.2u $&stop
write startup.raw time @n.xbias.xm3.nsg13_lv_pmos[ids] @n.xbias.xm4.nsg13_lv_pmos[ids]
+ i(vilna) @n.xdrv.xm5.nsg13_lv_pmos[ids]
let ramp_end_us = ramp_end * 1e6
echo "ramp_end_us = $&ramp_end_us"
.endc
.end
