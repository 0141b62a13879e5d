sasexg kit check: gate current of the LNA input device

*******************************************************************************
* One sg13_hv_pmos of the LNA pair, gate at VREF, abstol at default and 1e-16
*******************************************************************************
.include header.spice

vs    s    0    0.8
vg    g    0    0.37
vd    d    0    0.25
xm1   d    g    s  s  sg13_hv_pmos w=3600u l=0.6u ng=180 as=690p ad=684p ps=3709u pd=3668.4u

.control
set num_threads=1
save all @n.xm1.nsg13_hv_pmos[igs] @n.xm1.nsg13_hv_pmos[igd] @n.xm1.nsg13_hv_pmos[igb] @n.xm1.nsg13_hv_pmos[ids]
op
let gate_fa = -i(vg) * 1e15
echo "gate_fa = $&gate_fa"
let model_gate_fa = (@n.xm1.nsg13_hv_pmos[igs] + @n.xm1.nsg13_hv_pmos[igd] + @n.xm1.nsg13_hv_pmos[igb]) * 1e15
echo "model_gate_fa = $&model_gate_fa"
let drain_ua = @n.xm1.nsg13_hv_pmos[ids] * 1e6
echo "drain_ua = $&drain_ua"
.endc
.end
