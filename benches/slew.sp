sasexg slew bench

*******************************************************************************
* Driver alone in unity gain, 300 mV steps into the load
*******************************************************************************
.include sasexg_params.spice

.param vstep = 0.15                    $ each side of VREF
.param rstep = 1k
.csparam cload_f = {cload}

vdd   vdd   0  {vdd}

xbias vdd 0 vbp sasexg_bias
cw    vbp   0  30f

* 2 ns edges, down at 5 us, up at 20 us, down again at 40 us
vin   drive 0  pwl(0 {vref} 5u {vref} 5.002u {vref - vstep} 20u {vref - vstep}
+                20.002u {vref + vstep} 40u {vref + vstep} 40.002u {vref - vstep})
rin   drive in {rstep}

xdut  vdd 0 vbp in out out sasexg_driver
cl    out   0  {cload}

.options itl1=2000 reltol=1e-4 abstol=1e-13

.control
set num_threads=1

* formula from the rest point at VREF
op
let i1 = abs(@n.xdut.xm5.nsg13_lv_pmos[ids])
let i2 = abs(@n.xdut.xm7.nsg13_lv_pmos[ids])
let cc = @c.xdut.xcc.c1[capacitance]
let slew_first_v_per_us = i1 / cc * 1e-6
let slew_second_v_per_us = i2 / (cc + cload_f) * 1e-6
let first_limits = slew_first_v_per_us lt slew_second_v_per_us
let slew_formula_v_per_us = first_limits * slew_first_v_per_us + (1 - first_limits) * slew_second_v_per_us
let cc_pf = cc * 1e12
echo "cc_pf = $&cc_pf"
echo "slew_first_v_per_us = $&slew_first_v_per_us"
echo "slew_second_v_per_us = $&slew_second_v_per_us"
echo "slew_formula_v_per_us = $&slew_formula_v_per_us"

tran 1n 60u 0 2n
write slew.raw time v(out) v(in)

* 10 % to 90 % of each output step
meas tran low_rise find v(out) at=19.9u
meas tran high_rise find v(out) at=39.9u
let level10 = low_rise + 0.1 * (high_rise - low_rise)
let level90 = low_rise + 0.9 * (high_rise - low_rise)
meas tran t10_rise when v(out)=$&level10 rise=1 td=20u
meas tran t90_rise when v(out)=$&level90 rise=1 td=20u
let slew_rise_v_per_us = 0.8 * (high_rise - low_rise) / (t90_rise - t10_rise) * 1e-6
echo "slew_rise_v_per_us = $&slew_rise_v_per_us"

meas tran low_fall find v(out) at=59.9u
let level10 = high_rise - 0.1 * (high_rise - low_fall)
let level90 = high_rise - 0.9 * (high_rise - low_fall)
meas tran t10_fall when v(out)=$&level10 fall=1 td=40u
meas tran t90_fall when v(out)=$&level90 fall=1 td=40u
let slew_fall_v_per_us = 0.8 * (high_rise - low_fall) / (t90_fall - t10_fall) * 1e-6
echo "slew_fall_v_per_us = $&slew_fall_v_per_us"

* steepest point of each edge
* The first 20 ns after an input edge hold its feedthrough to the output,
* about 3 mV at twice the slew rate, so they are left out.
let slope = deriv(v(out)) * 1e-6
let rising = (time gt 20.02u) * (time lt 39u)
let falling = (time gt 40.02u) * (time lt 59u)
let slew_rise_peak_v_per_us = vecmax(slope * rising)
let slew_fall_peak_v_per_us = -vecmin(slope * falling)
echo "slew_rise_peak_v_per_us = $&slew_rise_peak_v_per_us"
echo "slew_fall_peak_v_per_us = $&slew_fall_peak_v_per_us"

let step_rise_mv = (high_rise - low_rise) * 1e3
let step_fall_mv = (high_rise - low_fall) * 1e3
echo "step_rise_mv = $&step_rise_mv"
echo "step_fall_mv = $&step_fall_mv"
.endc
.end
