sasexg kit check: rppd noise against 4kTR

*******************************************************************************
* 100 squares of rppd
*******************************************************************************
.include header.spice

vin   in  0  dc 0 ac 1
xr    in  out 0 rppd w=1u l=100u b=0
cl    out 0  1f

* same resistor for its DC value
vdc   dc  0  0.1
xrdc  dc  0  0 rppd w=1u l=100u b=0

.control
set num_threads=1
op
let resistance = 0.1 / (-i(vdc))
echo "rppd_ohm = $&resistance"
noise v(out) vin dec 10 1 1k 1
setplot noise1
let density = onoise_spectrum[10]
let rppd_density_nv = density * 1e9
echo "rppd_density_nv = $&rppd_density_nv"
let four_ktr_nv = sqrt(4 * 1.380649e-23 * (273.15 + 27) * op1.resistance) * 1e9
echo "four_ktr_nv = $&four_ktr_nv"
.endc
.end
