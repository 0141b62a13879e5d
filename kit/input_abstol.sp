sasexg kit check: LNA input nodes against abstol

*******************************************************************************
* Channel at rest, operating point at two current tolerances
*******************************************************************************
.include header.spice
.include ../../../cells/sasexg_capfb.spice
.include ../../../cells/sasexg_pseudores.spice
.include ../../../cells/sasexg_lna_ota.spice
.include ../../../cells/sasexg_lna.spice
.include ../../../cells/sasexg_bias.spice
.include ../../../cells/sasexg_driver.spice
.include ../../../cells/sasexg_restore.spice
.include ../../../cells/sasexg_channel.spice
.include ../../../benches/sasexg_params.spice
* Newton's method does not find the teraohm input nodes from a zero guess;
* every node of the input network starts at VREF.
.nodeset v(xdut.xlna.gp)=0.37 v(xdut.xlna.gn)=0.37 v(xdut.lna_out)=0.37 v(out)=0.37
+ v(xdut.xlna.xrp_d)=0.37 v(xdut.xlna.xrp_w)=0.37 v(xdut.xlna.xrn_d)=0.37 v(xdut.xlna.xrn_w)=0.37
.options itl1=2000

vdd   vdd   0  {vdd}
vref  vref  0  {vref}
vsp   sp    0  dc {vref + eoffset/2}
vsn   sn    0  dc {vref - eoffset/2}
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}
xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

.control
set num_threads=1
op
let default_vinp_mv = (v(xdut.xlna.gp) - v(vref)) * 1e3
echo "default_vinp_mv = $&default_vinp_mv"
let default_vinn_mv = (v(xdut.xlna.gn) - v(vref)) * 1e3
echo "default_vinn_mv = $&default_vinn_mv"
option abstol=1e-16
op
let tight_vinp_mv = (v(xdut.xlna.gp) - v(vref)) * 1e3
echo "tight_vinp_mv = $&tight_vinp_mv"
let tight_vinn_mv = (v(xdut.xlna.gn) - v(vref)) * 1e3
echo "tight_vinn_mv = $&tight_vinn_mv"
.endc
.end
