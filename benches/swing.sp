sasexg swing bench

*******************************************************************************
* Channel with a 100 Hz tone, overdriven, then searched for 1 % THD
*******************************************************************************
.include sasexg_params.spice
.include ../cells/sasexg_channel.spice

.param overdrive_mvpp = 20             $ 2 Vpp asked of the output
.param floor_mvpp     = 2.5            $ THD row of the specification
.csparam overdrive = {overdrive_mvpp}
.csparam floor     = {floor_mvpp}
.csparam vref_v    = {vref}

vdd   vdd   0  {vdd}
vref  vref  0  {vref}

* differential tone on the electrode offset, atone is its peak
vsp   sp    0  dc {vref + eoffset/2} sin({vref + eoffset/2} {atone/2} {ftone} 0 0 0)
vsn   sn    0  dc {vref - eoffset/2} sin({vref - eoffset/2} {atone/2} {ftone} 0 0 180)
rsp   sp    inp {rsource}
rsn   sn    inn {rsource}

xdut  vdd 0 inp inn vref out 0 sasexg_channel
cl    out   0  {cload}

.options itl1=2000 method=gear reltol=1e-4 abstol=1e-13

.control
set num_threads=1
set run_dir = `pwd`

* Six runs of 60 ms: the overdriven tone, the specification's 2.5 mVpp, the
* clipping onset read from the first run, then regula falsi with the
* Illinois step on ln(THD / 1 %). Each run opens a new plot, so the search
* state is kept in variables (set), not in vectors.
* ngspice lowercases the command inside the backquotes, so the checkout path
* must be lowercase for measure.thd to be found.
set step = 1
while $step le 6

  * amplitude of this run, mVpp
  if $step eq 1
    set amplitude = $&overdrive
  end
  if $step eq 2
    set amplitude = $&floor
  end
  if $step eq 3
    set amplitude = $onset
  end
  if $step gt 3
    let next = $amp_low + ($amp_high - $amp_low) * ($f_low) / (($f_low) - ($f_high))
    set amplitude = $&next
  end

  * operating point as in the thd deck, again after each reset
  let peak = $amplitude * 0.5e-3
  alterparam atone = $&peak
  reset
  if op_slow
    optran 0 0 0 10u 25m 1u
  else
    optran 0 0 0 20u 25m 1u
  end
  tran 10u 60m
  write swing_step.raw time v(out) v(vref)

  * THD from the project's extractor, last line "thd_pct = value"
  set result = ( `cd $ROOT && python3 -m measure.thd $run_dir/swing_step.raw --reference 'v(vref)' | tail -n 1` )
  let thd = $result[3]
  let f = ln(thd)
  echo "input_mvpp_step$step = $amplitude"
  echo "thd_pct_step$step = $&thd"

  * output swing and clipping onset from the overdriven run
  if $step eq 1
    write swing.raw time v(out) v(vref) v(xdut.lna_out)
    meas tran swing_low_v min v(out) from=20m to=60m
    meas tran swing_high_v max v(out) from=20m to=60m
    meas tran lna_out_low_v min v(xdut.lna_out) from=20m to=60m
    meas tran lna_out_high_v max v(xdut.lna_out) from=20m to=60m
    let onset_low = (vref_v - swing_low_v) * 20
    let onset_high = (swing_high_v - vref_v) * 20
    let onset_mvpp = onset_low
    if onset_high lt onset_low
      let onset_mvpp = onset_high
    end
    echo "onset_mvpp = $&onset_mvpp"
    set onset = $&onset_mvpp
    set amp_high = $amplitude
    set f_high = $&f
    set f_high_true = $&f
    set last_side = 0
    if thd le 1
      echo "swing: THD of the overdriven tone is below 1 %, no upper bracket"
      quit 1
    end
  end

  * Illinois update: the end kept twice in a row has its ln(THD) halved
  if $step ge 2
    if thd gt 1
      set amp_high = $amplitude
      set f_high = $&f
      set f_high_true = $&f
      if $last_side eq 1
        let halved = ($f_low) / 2
        set f_low = $&halved
      end
      set last_side = 1
    else
      set amp_low = $amplitude
      set f_low = $&f
      set f_low_true = $&f
      if $last_side eq -1
        let halved = ($f_high) / 2
        set f_high = $&halved
      end
      set last_side = -1
    end
    if $step eq 2
      set last_side = 0
      if thd gt 1
        echo "swing: THD at the lowest amplitude is above 1 %, no lower bracket"
        quit 1
      end
    end
  end

  let next_step = $step + 1
  set step = $&next_step
end

* 1 % point inside the final bracket
let thd1pct_input_mvpp = $amp_low + ($amp_high - $amp_low) * ($f_low_true) / (($f_low_true) - ($f_high_true))
let bracket_low_mvpp = $amp_low
let bracket_high_mvpp = $amp_high
echo "bracket_low_mvpp = $&bracket_low_mvpp"
echo "bracket_high_mvpp = $&bracket_high_mvpp"
echo "thd1pct_input_mvpp = $&thd1pct_input_mvpp"
.endc
.end
