sasexg element bench

*******************************************************************************
* One pseudo-resistor in a fixture
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_bias.spice
.include ../cells/sasexg_pseudores.spice

* Terminal a sits still like gn, terminal b swings like fb. The swing is a
* sine on a DC offset, and the offset that zeroes the element's average
* current is the output shift that the channel settles to. The offset ramps
* in over the first period, so every run starts from the one DC solution at
* zero offset; at slow_cold Newton found a second, false one at 0.3 mV.
.param offset    = 0
.param amplitude = 0.125
.param frequency = 100

* The fixture's ground is the quiet terminal. The kit's MIM capacitor carries
* a 55 mOhm series resistor, and on a node at 0.37 V its current is resolved
* only to about 1 fA in double precision; at 0 V it is exact.
vneg  vss       0    {-vref}
vdd   vdd       0    {vdd - vref}
vref  vref      0    0
vq    quiet     0    0
vs    swing     ramp dc 0 ac 1 sin(0 {amplitude} {frequency})
voff  ramp      0    pwl(0 0 {1 / frequency} {offset})

xbias  vdd vss vbp sasexg_bias

* released, as in normal use
xel   quiet swing vref vbp vdd vdd vss sasexg_pseudores

* The well's junction to the substrate, which extraction leaves out, as the
* kit's deep n-well diode over the drawn well.
xwell xel.w vss ddnwpsub w=4u l=6u

.nodeset v(xel.d)=0 v(xel.w)=0 v(xel.t)=0.5 v(xel.x1)=0.17 v(vbp)={vdd - vref - 0.45}

* Currents of 10 mV / R are under a femtoampere. At slow_cold (the only
* corner at 1.08 V) they are about 25 aA, so abstol drops tenfold there.
.options method=gear reltol=1e-5 abstol=1e-16 gmin=1e-18 itl4=200
.csparam abstol_run    = {vdd < 1.1 ? 1e-17 : 1e-16}
.csparam abstol_repeat = {vdd < 1.1 ? 1e-18 : 1e-17}

.control
set num_threads=1

* zero-bias resistance
alterparam amplitude = 0
alterparam offset = 0
reset
option abstol = $&abstol_run
ac lin 1 0.1 0.1
let value = 1 / abs(real(i(vq))) / 1e12
echo "element_r_tohm = $&value"

* Offset search
* A secant search on the offset, each run from the DC solution with the
* average taken over the third period. The first secant, over 10 mV, gives
* the element's large-signal resistance, which turns a current error into an
* offset error. The repeat halves the step and tightens abstol tenfold at the
* offset found. Values pass between plots as variables, because every
* transient opens a plot of its own.
foreach amp 0.125 0.15
  foreach freq 1 100 1000
    let value = 1 / $freq
    set period = "$&value"
    let value = $period / 3200
    set tmax = "$&value"
    let value = $period / 6400
    set tmax_fine = "$&value"
    let value = 3 * $period
    set tend = "$&value"
    let value = 2 * $period
    set tmid = "$&value"
    alterparam amplitude = $amp
    alterparam frequency = $freq
    set x_last = 0
    set f_last = 0
    set x = 0
    set slope = 0
    set step = 0
    while $step < 6
      alterparam offset = $x
      reset
      option abstol = $&abstol_run
      tran $tmax $tend 0 $tmax
      meas tran charge integ i(vq) from=$tmid to=$tend
      meas tran charge_before integ i(vq) from=$period to=$tmid
      let value = -charge / $period
      set current = "$&value"
      let value = (charge_before - charge) / $period
      set drift_current = "$&value"
      if $step = 0
        set x_next = 0.01
      else
        let value = ($x - $x_last) / ($current - $f_last)
        set slope = "$&value"
        if $step = 1
          set resistance = $slope
        end
        let value = $x - $current * $slope
        set x_next = "$&value"
        let value = abs($current * $slope) lt 1e-5
        if value
          set step = 6
        end
      end
      set x_last = $x
      set f_last = $current
      let value = $step + 1
      set step = "$&value"
      if $step < 6
        set x = $x_next
      end
    end
    let value = $x * 1e3
    set shift = "$&value"
    let value = abs($drift_current * $resistance) * 1e3
    set drift = "$&value"

    * repeat at the offset found
    alterparam offset = $x
    reset
    option abstol = $&abstol_repeat
    tran $tmax_fine $tend 0 $tmax_fine
    meas tran charge integ i(vq) from=$tmid to=$tend
    let value = -charge / $period
    set current_fine = "$&value"
    let value = abs(($current_fine - $current) * $resistance) * 1e3
    set gap = "$&value"
    echo "case $amp $freq shift_mv $shift repeat_gap_mv $gap drift_mv $drift"
  end
end
.endc
.end
