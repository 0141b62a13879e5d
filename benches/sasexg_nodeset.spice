*******************************************************************************
* sasexg_nodeset.spice  Starting guess for the channel operating point
*******************************************************************************

* The OTA input nodes are held only through teraohms, so Newton's method does
* not find them from a zero guess and ngspice falls back to a transient
* operating point that leaves them wherever the ramp put them. Every node of
* the input network starts at VREF here. The names are those of the extracted
* core, where x1/n becomes x1_n.
.nodeset v(xdut.xlna.gp)=0.37 v(xdut.xlna.gn)=0.37 v(xdut.lna_out)=0.37 v(out)=0.37
+ v(xdut.xlna.xrp_d)=0.37 v(xdut.xlna.xrp_w)=0.37 v(xdut.xlna.xrn_d)=0.37 v(xdut.xlna.xrn_w)=0.37
