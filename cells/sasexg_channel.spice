*******************************************************************************
* sasexg_channel.spice  Biopotential channel top: bias, LNA, driver
*******************************************************************************

.subckt sasexg_channel vdd vss inp inn vref out rst

xbias  vdd  vss  vbp sasexg_bias
xlna   vdd  vss  vbp vref inp inn lna_out lna_out hold release sasexg_lna            $ fb closes on the LNA output here
xrst   vdd  vss  vbp vref rst hold release sasexg_restore                          $ power-on restore, or the rst pin
xdrv   vdd  vss  vbp lna_out out out sasexg_driver                        $ unity-gain buffer

* wire load estimate
cw_vbp vbp  vss  30f                                                     $ bias line between the three blocks
.ends
