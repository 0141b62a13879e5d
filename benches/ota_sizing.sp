sasexg ota sizing bench

*******************************************************************************
* Both OTAs alone, unity gain at VREF
*******************************************************************************
.include sasexg_params.spice

* The LNA OTA is the schematic cell here, although the channel benches
* simulate the drawn core. Every figure of this deck is a DC figure, and
* extracted capacitance does not move a DC operating point.

vdd   vdd   0  {vdd}
vref  vref  0  {vref}

* LNA OTA, hold low
xbiasl vdd 0 vbpl sasexg_bias
cwl    vbpl  0  30f
rinl   vref  inl  {rsource}
xlna   vdd 0 vbpl inl outl outl 0 sasexg_lna_ota

* driver
xbiasd vdd 0 vbpd sasexg_bias
cwd    vbpd  0  30f
rind   vref  ind  {rsource}
xdrv   vdd 0 vbpd ind outd outd sasexg_driver
cld    outd  0  {cload}

.nodeset v(outl)=0.37 v(outd)=0.37

.options itl1=2000 reltol=1e-4 abstol=1e-13

.control
set num_threads=1
op

* LNA OTA
let lna_offset_mv = (v(outl) - v(inl)) * 1e3
let lna_i1_ua = abs(@n.xlna.xm5.nsg13_lv_pmos[ids]) * 1e6
let lna_i2_ua = abs(@n.xlna.xm7.nsg13_lv_pmos[ids]) * 1e6
let lna_gm1_us = @n.xlna.xm1.nsg13_hv_pmos[gm] * 1e6
let lna_gm3_us = @n.xlna.xm3.nsg13_lv_nmos[gm] * 1e6
let lna_gm1_gm3 = lna_gm1_us / lna_gm3_us
let lna_gm_id1 = @n.xlna.xm1.nsg13_hv_pmos[gm] / abs(@n.xlna.xm1.nsg13_hv_pmos[ids])
let lna_gm_id3 = @n.xlna.xm3.nsg13_lv_nmos[gm] / abs(@n.xlna.xm3.nsg13_lv_nmos[ids])
let lna_gm_id5 = @n.xlna.xm5.nsg13_lv_pmos[gm] / abs(@n.xlna.xm5.nsg13_lv_pmos[ids])
let lna_gm_id6 = @n.xlna.xm6.nsg13_lv_nmos[gm] / abs(@n.xlna.xm6.nsg13_lv_nmos[ids])
let lna_gm_id7 = @n.xlna.xm7.nsg13_lv_pmos[gm] / abs(@n.xlna.xm7.nsg13_lv_pmos[ids])
echo "lna_offset_mv = $&lna_offset_mv"
echo "lna_gm1_us = $&lna_gm1_us"
echo "lna_gm3_us = $&lna_gm3_us"
echo "lna_gm1_gm3 = $&lna_gm1_gm3"
echo "lna_gm_id1 = $&lna_gm_id1"
echo "lna_gm_id3 = $&lna_gm_id3"
echo "lna_gm_id5 = $&lna_gm_id5"
echo "lna_gm_id6 = $&lna_gm_id6"
echo "lna_gm_id7 = $&lna_gm_id7"
echo "lna_i1_ua = $&lna_i1_ua"
echo "lna_i2_ua = $&lna_i2_ua"

* driver
let drv_offset_mv = (v(outd) - v(ind)) * 1e3
let drv_i1_ua = abs(@n.xdrv.xm5.nsg13_lv_pmos[ids]) * 1e6
let drv_i2_ua = abs(@n.xdrv.xm7.nsg13_lv_pmos[ids]) * 1e6
let drv_gm1_us = @n.xdrv.xm1.nsg13_lv_pmos[gm] * 1e6
let drv_gm3_us = @n.xdrv.xm3.nsg13_lv_nmos[gm] * 1e6
let drv_gm1_gm3 = drv_gm1_us / drv_gm3_us
let drv_gm_id1 = @n.xdrv.xm1.nsg13_lv_pmos[gm] / abs(@n.xdrv.xm1.nsg13_lv_pmos[ids])
let drv_gm_id3 = @n.xdrv.xm3.nsg13_lv_nmos[gm] / abs(@n.xdrv.xm3.nsg13_lv_nmos[ids])
let drv_gm_id5 = @n.xdrv.xm5.nsg13_lv_pmos[gm] / abs(@n.xdrv.xm5.nsg13_lv_pmos[ids])
let drv_gm_id6 = @n.xdrv.xm6.nsg13_lv_nmos[gm] / abs(@n.xdrv.xm6.nsg13_lv_nmos[ids])
let drv_gm_id7 = @n.xdrv.xm7.nsg13_lv_pmos[gm] / abs(@n.xdrv.xm7.nsg13_lv_pmos[ids])
echo "drv_offset_mv = $&drv_offset_mv"
echo "drv_gm1_us = $&drv_gm1_us"
echo "drv_gm3_us = $&drv_gm3_us"
echo "drv_gm1_gm3 = $&drv_gm1_gm3"
echo "drv_gm_id1 = $&drv_gm_id1"
echo "drv_gm_id3 = $&drv_gm_id3"
echo "drv_gm_id5 = $&drv_gm_id5"
echo "drv_gm_id6 = $&drv_gm_id6"
echo "drv_gm_id7 = $&drv_gm_id7"
echo "drv_i1_ua = $&drv_i1_ua"
echo "drv_i2_ua = $&drv_i2_ua"
.endc
.end
