sasexg ac bench

*******************************************************************************
* Channel
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice

* Saturation voltages of the LNA's xm5, xm6 and xm7 from the schematic
* operating point of each corner, told apart by its supply. Device probes
* inside the drawn core do not survive extraction, so the margins below use
* these values with node voltages, named as in the extracted core (x1/n
* becomes x1_n).
.csparam vdsat5 = {vdd < 1.1 ? 0.109 : vdd < 1.25 ? 0.121 : 0.140}
.csparam vdsat6 = {vdd < 1.1 ? 0.136 : vdd < 1.25 ? 0.154 : 0.185}
.csparam vdsat7 = {vdd < 1.1 ? 0.109 : vdd < 1.25 ? 0.121 : 0.140}
.csparam vcm    = 0.085            $ common mode budgeted on the inputs

vdd   vdd   0  {vdd}
vref  vref  0  {vref}

* electrodes through their source resistance
vsp   sp    0  dc {vref + eoffset/2} ac  0.5
vsn   sn    0  dc {vref - eoffset/2} ac 0.5 180
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

.options itl1=2000 reltol=1e-4 abstol=1e-13

.control
set num_threads=1
save all @n.xdut.xdrv.xm1.nsg13_lv_pmos[vdss] @n.xdut.xdrv.xm5.nsg13_lv_pmos[vdss]

* Operating point from a 25 ms transient (optran, no Newton step), with the
* supplies ramped in 1 us from every node at zero, as at a power-on. Both
* restore phases run inside it and bring the input network to VREF, and the
* sweep starts from its end.
* The tight tolerances and the supply ramp keep the transient from failing on
* some mismatch samples.
if op_slow
  optran 0 0 0 10u 25m 1u
else
  optran 0 0 0 20u 25m 1u
end
op

* input nodes and output, at the end of the transient
let vinp_mv = (v(xdut.xlna.gp) - v(vref)) * 1e3
echo "vinp_mv = $&vinp_mv"
let vinn_mv = (v(xdut.xlna.gn) - v(vref)) * 1e3
echo "vinn_mv = $&vinn_mv"
let lna_out_offset_mv = (v(xdut.lna_out) - v(vref)) * 1e3
echo "lna_out_offset_mv = $&lna_out_offset_mv"

* headroom margins with the common mode and the full swing of 150 mV
let vsd1 = v(xdut.xlna.xota_tail) - v(xdut.xlna.xota_stage1)
let vsd5 = v(vdd) - v(xdut.xlna.xota_tail)
let margin_lna_top_mv = (vsd5 - vcm - vdsat5) * 1e3
echo "margin_lna_top_mv = $&margin_lna_top_mv"
let margin_lna_bottom_mv = (vsd1 - vcm - 0.1) * 1e3
echo "margin_lna_bottom_mv = $&margin_lna_bottom_mv"
let margin_lna_out_low_mv = (v(xdut.lna_out) - 0.15 - vdsat6 - 0.025) * 1e3
echo "margin_lna_out_low_mv = $&margin_lna_out_low_mv"
let margin_lna_out_high_mv = (v(vdd) - v(xdut.lna_out) - 0.15 - vdsat7) * 1e3
echo "margin_lna_out_high_mv = $&margin_lna_out_high_mv"

* driver margins, from its own devices (the driver is not drawn)
let vsd1d = v(xdut.xdrv.tail) - v(xdut.xdrv.stage1)
let vsd5d = v(vdd) - v(xdut.xdrv.tail)
let margin_drv_top_mv = (vsd5d - 0.15 - 0.025 - @n.xdut.xdrv.xm5.nsg13_lv_pmos[vdss]) * 1e3
echo "margin_drv_top_mv = $&margin_drv_top_mv"
let margin_drv_bottom_mv = (vsd1d - 0.15 - 0.025 - @n.xdut.xdrv.xm1.nsg13_lv_pmos[vdss]) * 1e3
echo "margin_drv_bottom_mv = $&margin_drv_bottom_mv"

* transfer from 10 uHz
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
