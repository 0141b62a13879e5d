*******************************************************************************
* sasexg_params.spice  Bench parameters shared by every deck
*******************************************************************************

* VREF is one fixed value for every corner; it centres the LNA output and
* driver input windows found in the DC sweeps of every corner.
.param vref     = 0.37
.param eoffset  = 0.3                  $ differential electrode offset, DC
.param rsource  = 10k                  $ each electrode
.param cload    = 5p                   $ ADC sampling capacitor
.param ftone    = 100
.param atone    = 1.25m                $ 2.5 mVpp differential
.param fmains   = 50
.param amains   = 50m                  $ 100 mVpp common mode

* The channel decks take their operating point from a 25 ms optran transient
* with 10 us steps at 1.08 V and 20 us above: on the extracted core 10 us
* stopped at fast_hot and on cmrr sample 13, and 20 us at slow_cold (Design
* Failure Notes, note 6.8).
.csparam op_slow = {vdd < 1.1 ? 1 : 0}
