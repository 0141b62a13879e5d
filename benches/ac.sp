sasexg ac bench

*******************************************************************************
* Channel
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice
.include sasexg_nodeset.spice

vdd   vdd   0  {vdd}
vref  vref  0  {vref}

* electrodes through their source resistance
vsp   sp    0  dc {vref + eoffset/2} ac  0.5
vsn   sn    0  dc {vref - eoffset/2} ac 0.5 180
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

.options itl1=2000

.control
save all @n.xdut.xlna.xota.xm1.nsg13_hv_pmos[igs] @n.xdut.xlna.xota.xm1.nsg13_hv_pmos[igd] @n.xdut.xlna.xota.xm1.nsg13_hv_pmos[igb] @n.xdut.xlna.xota.xm1.nsg13_hv_pmos[vdss]
+ @n.xdut.xlna.xota.xm5.nsg13_lv_pmos[vdss] @n.xdut.xlna.xota.xm6.nsg13_lv_nmos[vdss]
+ @n.xdut.xlna.xota.xm7.nsg13_lv_pmos[vdss] @n.xdut.xdrv.xm1.nsg13_lv_pmos[vdss]
+ @n.xdut.xdrv.xm5.nsg13_lv_pmos[vdss]
op

* input nodes and gate current
let vinp_mv = (v(xdut.xlna.gp) - v(vref)) * 1e3
echo "vinp_mv = $&vinp_mv"
let vinn_mv = (v(xdut.xlna.gn) - v(vref)) * 1e3
echo "vinn_mv = $&vinn_mv"
let ig_m1_fa = (@n.xdut.xlna.xota.xm1.nsg13_hv_pmos[igs] + @n.xdut.xlna.xota.xm1.nsg13_hv_pmos[igd] + @n.xdut.xlna.xota.xm1.nsg13_hv_pmos[igb]) * 1e15
echo "ig_m1_fa = $&ig_m1_fa"
let lna_out_offset_mv = (v(xdut.lna_out) - v(vref)) * 1e3
echo "lna_out_offset_mv = $&lna_out_offset_mv"

* headroom margins, in mV, at the edges of the signal and common-mode ranges
let vsd1 = v(xdut.xlna.xota.tail) - v(xdut.xlna.xota.stage1)
let vsd5 = v(vdd) - v(xdut.xlna.xota.tail)
let vds6 = v(xdut.lna_out)
let vsd7 = v(vdd) - v(xdut.lna_out)
let vsd1d = v(xdut.xdrv.tail) - v(xdut.xdrv.stage1)
let vsd5d = v(vdd) - v(xdut.xdrv.tail)
let margin_lna_top_mv = (vsd5 - 0.05 - @n.xdut.xlna.xota.xm5.nsg13_lv_pmos[vdss]) * 1e3
echo "margin_lna_top_mv = $&margin_lna_top_mv"
let margin_lna_bottom_mv = (vsd1 - 0.05 - 0.1) * 1e3
echo "margin_lna_bottom_mv = $&margin_lna_bottom_mv"
let margin_lna_out_low_mv = (vds6 - 0.15 - @n.xdut.xlna.xota.xm6.nsg13_lv_nmos[vdss] - 0.025) * 1e3
echo "margin_lna_out_low_mv = $&margin_lna_out_low_mv"
let margin_lna_out_high_mv = (vsd7 - 0.15 - @n.xdut.xlna.xota.xm7.nsg13_lv_pmos[vdss]) * 1e3
echo "margin_lna_out_high_mv = $&margin_lna_out_high_mv"
let margin_drv_top_mv = (vsd5d - 0.15 - 0.025 - @n.xdut.xdrv.xm5.nsg13_lv_pmos[vdss]) * 1e3
echo "margin_drv_top_mv = $&margin_drv_top_mv"
let margin_drv_bottom_mv = (vsd1d - 0.15 - 0.025 - @n.xdut.xdrv.xm1.nsg13_lv_pmos[vdss]) * 1e3
echo "margin_drv_bottom_mv = $&margin_drv_bottom_mv"

* transfer from 10 uHz
* The figures above come from Newton's operating point, which shows the DC
* leakage on the input nodes. The sweep runs at the end of a 25 ms transient
* (optran with no Newton step) with the supplies on from the start, the input
* network starting at its nodeset and the restore holding it at VREF, because
* at slow_cold Newton finds no point for the teraohm input nodes.
optran 0 0 0 1u 25m 1u
ac dec 10 10u 1meg
let vind = v(sp) - v(sn)
write ac.raw frequency v(out) vind
let gain = db(v(out) / vind)
meas ac gain_db find gain at=100
let edge = gain_db - 3
meas ac f_low_hz when gain=edge rise=1
meas ac f_high_hz when gain=edge fall=last
.endc
.end
