sasexg kit check: settling element against its replica, resistance at Vds = 0

*******************************************************************************
* Replica of twelve units fed 1.2 nA, element of four units' length
*******************************************************************************
.include header.spice

.param vref = 0.37
vr    vref  0  {vref}
vd    vdd   0  {vdd}
ib    vdd   vg 1.2n
xmr   vg    vg  vref vref sg13_hv_nmos w=6u   l=2u ng=12
vt    t     0   {vref}
xe    t     vg  b    vref sg13_hv_nmos w=0.5u l=8u ng=1
vb    b     0   {vref - 1m}

.control
set num_threads=1
op
let element_gohm = 1m / i(vb) / 1e9
echo "element_gohm = $&element_gohm"
* saturation current of the element, with the far end 0.3 V away
alter vb dc = 0.67
op
let element_sat_pa = abs(i(vb)) * 1e12
echo "element_sat_pa = $&element_sat_pa"
.endc
.end
