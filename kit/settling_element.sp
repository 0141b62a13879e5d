sasexg kit check: settling element pair against its replica

*******************************************************************************
* Replica of twelve units fed 1.2 nA, two elements of eight units' length
*******************************************************************************
.include header.spice

.param vref = 0.37
.param vfar = 0.37
vr    vref  0  {vref}
vd    vdd   0  {vdd}
ib    vdd   vg 1.2n
xmr   vg    vg  vref vref sg13_hv_nmos w=6u   l=2u ng=12
vt    t     0   {vref}

* xf's gate sits at the replica voltage; xf2's gate rides on the far node
* through its bootstrap capacitor, held here as an ideal source
xe    t     vg  b    vref sg13_hv_nmos w=0.5u l=16u ng=1
eg    g2    b   vg   vref 1
xe2   t     g2  b    vref sg13_hv_nmos w=0.5u l=16u ng=1
vb    b     0   {vfar}

.control
set num_threads=1
alterparam vfar = 0.369
reset
op
let element_gohm = 1m / i(vb) / 1e9
echo "element_gohm = $&element_gohm"

* current with the far end 0.1 V above and below VREF
alterparam vfar = 0.47
reset
op
let element_high_pa = abs(i(vb)) * 1e12
echo "element_high_pa = $&element_high_pa"
alterparam vfar = 0.27
reset
op
let element_low_pa = abs(i(vb)) * 1e12
echo "element_low_pa = $&element_low_pa"
.endc
.end
