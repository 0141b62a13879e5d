sasexg kit check: flicker noise of the LNA input device

*******************************************************************************
* One sg13_hv_pmos of the LNA pair at 2.5 uA, well on its source
*******************************************************************************
.include header.spice
.options abstol=1e-15

vs    s    0    {vdd}
ib    gref 0    2.5u
xref  gref gref s  s  sg13_hv_pmos w=3600u l=0.6u ng=180 as=690p ad=684p ps=3709u pd=3668.4u
cbyp  gref s    1                                  $ keeps the bias device's own noise off the gate
vg    g    gref dc 0 ac 1
vd    dm   0    0.4
vsen  dm   d    0
xm1   d    g    s  s  sg13_hv_pmos w=3600u l=0.6u ng=180 as=690p ad=684p ps=3709u pd=3668.4u
hout  out  0    vsen 1e6
rout  out  0    1e6

.control
set num_threads=1
op
let gm_over_id = @n.xm1.nsg13_hv_pmos[gm] / @n.xm1.nsg13_hv_pmos[ids]
echo "gm_over_id = $&gm_over_id"
let cgg_pf = @n.xm1.nsg13_hv_pmos[cgg] * 1e12
echo "cgg_pf = $&cgg_pf"

* input-referred gate density, fitted as K / f^alpha between 1 Hz and 10 Hz
noise v(out) vg dec 10 1 10k 1
setplot noise1
let density_1 = inoise_spectrum[0] ^ 2
let density_10 = inoise_spectrum[10] ^ 2
let flicker_alpha = log10(density_1 / density_10)
echo "flicker_alpha = $&flicker_alpha"
let flicker_k_area = density_1 * 2160
echo "flicker_k_area = $&flicker_k_area"
.endc
.end
