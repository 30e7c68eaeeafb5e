.param code=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
.param period={1/2.4e9}
.param vpeak={3.56*vdd}
.csparam vdd_value={vdd}
.csparam vpeak_value={vpeak}
.csparam half_period={period/2}

* supplies and trim code
vsupply vdd 0 {vdd}
vtrim0 trim0 0 {bit0*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim2 trim2 0 {bit2*vdd}

* cascode gate from the bias resistor and its decoupling
vbias bias 0 {vdd}
rbias bias vcas 2k
cbias vcas 0 3.8p

* drive, 50 ohm source with 40 ps edges
vdrive source 0 dc 0 pwl(0 0 1n 0)
rdrive source drv 50

* drain forced by the bench
vdrain drain 0 dc 0 ac 1 pwl(0 0 1n 0)

xcore drv drain vcas trim0 trim1 trim2 vdd 0 pa_core

.save i(vdrain) v(drain) v(xcore.mid)

.control
let vdd = vdd_value
let step = vdd/40
let t_end = 2*half_period
let t_rise = 120p
let t_top = t_rise + half_period
let t_stop = t_top + 10p
set vdd_text = "$&vdd"
set step_text = "$&step"
set peak_text = "$&vpeak_value"
set t_end_text = "$&t_end"
set t_top_text = "$&t_top"
set t_stop_text = "$&t_stop"

* raised-cosine drain edge from 0 v to the class-e peak in half a period
let t_list = t_rise + half_period*vector(11)/10
let v_list = vpeak_value*(1-cos(pi*vector(11)/10))/2
set drain_pwl = ( 0 0 )
let m = 0
while m < 11
  let t_point = t_list[m]
  let v_point = v_list[m]
  set drain_pwl = ( $drain_pwl $&t_point $&v_point )
  let m = m + 1
end

* drain current against drain voltage, switch on, cascode at vdd
alter vdrive dc=0
dc vdrain 0 $vdd_text $step_text
let id = -i(vdrain)
let vd = v(drain)
let n = length(vd)
let j = 0
while j < n
  let vd_point = vd[j]
  let id_point = id[j]
  echo "core_iv $&vd_point $&id_point"
  let j = j + 1
end

foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset

  * large-signal drain capacitance, switch off, from 0 v with mid at 0 v
  alter @vdrive[pwl] = [ 0 $vdd_text 1 $vdd_text ]
  alter @vdrain[pwl] = [ 0 0 $t_end_text $peak_text ]
  tran 1p $t_end_text
  meas tran charge integ i(vdrain) from=0 to=$t_end_text
  let cdrain = -charge/$peak_text*1e15
  set cdrain_text = "$&cdrain"

  * charge through the cascode into mid on a switch-off edge
  * It is the drain's charge over the edge less that of the same edge with the cascode's gate at
  * 0 v, because the extracted core has no device to probe.
  alter @vdrive[pwl] = [ 0 0 50p 0 90p $vdd_text 1 $vdd_text ]
  alter @vdrain[pwl] = [ $drain_pwl ]
  tran 0.5p $t_stop_text
  meas tran qon integ i(vdrain) from=0 to=$t_top_text
  meas tran vmid find v(xcore.mid) at=$t_top_text
  set qon_text = "$&qon"
  set vmid_text = "$&vmid"
  alter vbias dc=0
  tran 0.5p $t_stop_text
  meas tran qoff integ i(vdrain) from=0 to=$t_top_text
  alter vbias dc=$vdd_text
  let qmid = (qoff - $qon_text)*1e15
  set qmid_text = "$&qmid"

  * series resistance at f0, switch off, drain biased at vdd
  alter vdrain dc=$vdd_text
  alter vdrive dc=$vdd_text
  ac lin 1 2.4e9 2.4e9
  let z = -1/i(vdrain)
  let rseries = real(z)
  set rseries_text = "$&rseries"
  alter vdrain dc=0
  alter vdrive dc=0

  echo "core_code $k cdrain_ff $cdrain_text rseries_ohm $rseries_text qmid_fc $qmid_text vmid_v $vmid_text"
end
.endc
