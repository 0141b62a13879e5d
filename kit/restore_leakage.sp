sasexg kit check: off leakage of the element-gate pull-down, and the inner-node reset switch

*******************************************************************************
* xed off across the replica gate (Vgs = 0, Vds = 0.55 V) in thin and thick
* oxide; the reset PMOS of sasexg_pseudores on (gate at 0 V, source at VREF,
* 10 mV across) and off (gate at VDD, 0.2 V across)
*******************************************************************************
.include header.spice

vref  vref 0  0.37
vdr   dr   0  0.55
vin   in   0  0.36
vlo   lo   0  0.17
vg0   g0   0  0
vgh   gh   0  {vdd}

xthin   dr  g0  0    0    sg13_lv_nmos w=0.5u l=5u                 $ thin-oxide pull-down
xthick  dr  g0  0    0    sg13_hv_nmos w=0.5u l=5u                 $ thick-oxide pull-down, as in sasexg_lna
xon     in  g0  vref vref sg13_hv_pmos w=0.5u l=0.45u              $ reset switch while restoring
xoff    lo  gh  vref vref sg13_hv_pmos w=0.5u l=0.45u              $ reset switch released

.control
set num_threads=1
op
let pulldown_thin_pa = @n.xthin.nsg13_lv_nmos[ids] * 1e12
echo "pulldown_thin_pa = $&pulldown_thin_pa"
let pulldown_thick_pa = @n.xthick.nsg13_hv_nmos[ids] * 1e12
echo "pulldown_thick_pa = $&pulldown_thick_pa"
let reset_on_ns = abs(@n.xon.nsg13_hv_pmos[ids]) / 0.01 * 1e9
echo "reset_on_ns = $&reset_on_ns"
let reset_off_fa = abs(@n.xoff.nsg13_hv_pmos[ids]) * 1e15
echo "reset_off_fa = $&reset_off_fa"
.endc
.end
