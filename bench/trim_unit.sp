pa_core and pa_trim alone, large-signal drain capacitance of each code
.param code=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
.param period={1/2.4e9}
.param vpeak={3.56*vdd}
.csparam vpeak_value={vpeak}
.csparam period_value={period}

vsupply vdd 0 {vdd}
vtrim0 trim0s 0 {bit0*vdd}
rtrim0 trim0s trim0 1k
vtrim1 trim1s 0 {bit1*vdd}
rtrim1 trim1s trim1 1k
vtrim2 trim2s 0 {bit2*vdd}
rtrim2 trim2s trim2 1k

* switch held off, cascode gate from the bias resistor
vdrive source 0 {vdd}
rdrive source drv 50
vbias bias 0 {vdd}
rbias bias vcas 2k
cbias vcas 0 3.8p

* both drains ramped from 0 v to the class-e peak over one period, as in the core block deck
vdrain drain 0 dc 0 pwl(0 0 1n 0)
vbank drain_bank 0 dc 0 pwl(0 0 1n 0)
xcore drv drain vcas trim0 trim1 trim2 vdd 0 pa_core
xbank drain_bank trim0 trim1 trim2 vdd 0 pa_trim

.control
set peak_text = "$&vpeak_value"
set t_end_text = "$&period_value"
set ff = _ff
set pct = _pct
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  alter @vdrain[pwl] = [ 0 0 $t_end_text $peak_text ]
  alter @vbank[pwl] = [ 0 0 $t_end_text $peak_text ]
  tran 1p $t_end_text
  meas tran charge_core integ i(vdrain) from=0 to=$t_end_text
  meas tran charge_bank integ i(vbank) from=0 to=$t_end_text
  let ccore = -charge_core/vpeak_value*1e15
  let cbank = -charge_bank/vpeak_value*1e15
  let share = 100*(1 - cbank/ccore)
  echo "ccore_code$k$ff = $&ccore"
  echo "cbank_code$k$ff = $&cbank"
  echo "switch_share_code$k$pct = $&share"
end
.endc
.end
