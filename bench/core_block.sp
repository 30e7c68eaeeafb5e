.param code=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
.param period={1/2.4e9}
.param vpeak={3.56*vdd_pa}
.csparam vdd_value={vdd}
.csparam vdd_pa_value={vdd_pa}
.csparam vpeak_value={vpeak}
.csparam period_value={period}

* supplies and trim code
vsupply vdd 0 {vdd}
vtrim0 trim0 0 {bit0*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim2 trim2 0 {bit2*vdd}

* cascode gate from the bias block, forced for the switch's tables
xbias vdd vcas vdd 0 pa_bias
vcas_force vcas_set 0 dc {vdd}
rcas vcas_set vcas 1g

* drive held low through the predriver, so the switch is off
vdrive source 0 dc 0
rdrive source rf_in 50
xpredrv rf_in vdd 0 0 0 drv vdd 0 pa_predrv

* drain forced by the bench
vdrain drain 0 dc 0 ac 1 pwl(0 0 {period} {vpeak})

* the switch's gate and mid forced for the current-voltage tables, open otherwise
vgate gate_force 0 dc 0
rgate gate_force xcore.gate 1g
vmid_force mid_force 0 dc 0
rmid mid_force xcore.mid 1g

xcore drv drain vcas trim0 trim1 trim2 vdd 0 pa_core

.save i(vdrain) i(vmid_force) v(drain) v(xcore.gate) v(xcore.mid) v(vcas)

.control
let vdd = vdd_value
let gate_step = vdd/12
let drain_max = 2*vdd
let drain_step = vdd/12
let period = period_value
set vdd_text = "$&vdd"
let vdd_pa = vdd_pa_value
set vdd_pa_text = "$&vdd_pa"
set gate_step_text = "$&gate_step"
set drain_step_text = "$&drain_step"
set drain_max_text = "$&drain_max"
set period_text = "$&period"

* cascode and bottom switch tables, each device forced alone
* The gate, mid and vcas are forced through 1 mohm rather than 1 gohm, which overrides their drivers,
* and the tables print the forced values.
alter rgate resistance=1e-3
alter rcas resistance=1e-3

* cascode current against drain and mid, bottom switch off, at vcas = vdd and 0.2 v below
let mid_step = vdd/12
set mid_step_text = "$&mid_step"
alter vgate dc=0
alter rmid resistance=1e-3
foreach cas_drop 0 0.2
  let vcas_level = vdd - $cas_drop
  set vcas_text = "$&vcas_level"
  alter vcas_force dc=$vcas_text
  dc vdrain 0 $drain_max_text $drain_step_text vmid_force 0 $vdd_text $mid_step_text
  let id = -i(vdrain)
  let vd = v(drain)
  let inner = floor(drain_max/drain_step + 0.5) + 1
  let n = length(vd)
  let j = 0
  while j < n
    let vd_point = vd[j]
    let vm_point = floor(j/inner)*mid_step
    let id_point = id[j]
    echo "core_cas $vcas_text $&vd_point $&vm_point $&id_point"
    let j = j + 1
  end
end

* bottom switch current against gate and mid, cascode off
alter vcas_force dc=0
alter vdrain dc=0
dc vmid_force 0 $vdd_text $mid_step_text vgate 0 $vdd_text $gate_step_text
let id = -i(vmid_force)
let inner = floor(vdd/mid_step + 0.5) + 1
let n = length(id)
let j = 0
while j < n
  let vg_point = floor(j/inner)*gate_step
  let vm_point = (j - floor(j/inner)*inner)*mid_step
  let id_point = id[j]
  echo "core_bot $&vg_point $&vm_point $&id_point"
  let j = j + 1
end
alter vcas_force dc=$vdd_text
alter rgate resistance=1e9
alter rcas resistance=1e9
alter rmid resistance=1e9

* drain to vcas coupling through the cascode, switch off
alter vdrain dc=$vdd_pa_text
alter @vdrain[pwl] = [ 0 $vdd_pa_text 1 $vdd_pa_text ]
ac lin 1 2.4e9 2.4e9
let coupling = real(v(vcas))
echo "core_vcas $&coupling"

* drain charge on a linear edge from 0 v to the class-e peak in one period, switch off
* Mid starts at 0 v as after a switch-on phase, so the charge includes what the cascode passes to it.
foreach k 0 1 2 3 4 5 6 7
  alterparam code=$k
  reset
  tran 0.5p $period_text
  let m = 1
  while m <= 32
    let t_at = period*m/32
    let v_at = vpeak_value*m/32
    set t_at_text = "$&t_at"
    meas tran q_at integ i(vdrain) from=0 to=$t_at_text
    let q_fc = -q_at*1e15
    echo "core_q $k $&v_at $&q_fc"
    if m = 32
      let cdrain = q_fc/vpeak_value
      set cdrain_text = "$&cdrain"
    end
    let m = m + 1
  end

  * series resistance at f0, switch off, drain biased at vdd_pa
  alter vdrain dc=$vdd_pa_text
  alter @vdrain[pwl] = [ 0 $vdd_pa_text 1 $vdd_pa_text ]
  ac lin 1 2.4e9 2.4e9
  let z = -1/i(vdrain)
  let rseries = real(z)
  set rseries_text = "$&rseries"

  echo "core_code $k cdrain_ff $cdrain_text rseries_ohm $rseries_text"
end

* the same edge with the cascode's gate and mid at 0 v
* The charge that mid then takes is the drain-to-mid capacitance's alone, which core_qdm prints.
alterparam code=0
reset
alter vcas_force dc=0
alter rcas resistance=1e-3
alter vmid_force dc=0
alter rmid resistance=1e-3
tran 0.5p $period_text
let m = 1
while m <= 32
  let t_at = period*m/32
  let v_at = vpeak_value*m/32
  set t_at_text = "$&t_at"
  meas tran qm_at integ i(vmid_force) from=0 to=$t_at_text
  let qm_fc = qm_at*1e15
  echo "core_qdm $&v_at $&qm_fc"
  let m = m + 1
end

* drain and mid charges over both voltages, bottom switch off, vcas at vdd
* The transistors' models are charge based, so the small-signal capacitances at each point are the
* slopes of the terminal charges, and the model integrates them. On a slow ramp mid follows the drain,
* and a table of mid alone would put the cascode's channel charge at mid when the drain runs ahead.
* Each point's plot is dropped and the counters live in the const plot, where every plot sees them.
setplot const
destroy all
alter vcas_force dc=$vdd_text
alter rcas resistance=1e-3
alter vgate dc=0
alter rgate resistance=1e-3
alter rmid resistance=1e-3
let charge_step = vpeak_value/32
let i = 0
while i <= 32
  let vd_level = i*charge_step
  set vd_text = "$&vd_level"
  alter vdrain dc=$vd_text
  alter @vdrain[pwl] = [ 0 $vd_text 1 $vd_text ]
  let j = 0
  while j <= 12
    let vm_level = j*mid_step
    set vm_text = "$&vm_level"
    alter vmid_force dc=$vm_text
    ac lin 1 2.4e9 2.4e9
    let c_dd = imag(-i(vdrain))/(2*pi*2.4e9)*1e15
    let c_md = imag(-i(vmid_force))/(2*pi*2.4e9)*1e15
    set c_dd_text = "$&c_dd"
    set c_md_text = "$&c_md"
    setplot const
    destroy all
    echo "core_cd $vd_text $vm_text $c_dd_text $c_md_text"
    let j = j + 1
  end
  let i = i + 1
end

* slopes against mid with the drain at 0 v, the start of each drain sweep
alter vdrain dc=0
alter @vdrain[pwl] = [ 0 0 1 0 ]
alter @vdrain[acmag] = 0
alter @vmid_force[acmag] = 1
let j = 0
while j <= 12
  let vm_level = j*mid_step
  set vm_text = "$&vm_level"
  alter vmid_force dc=$vm_text
  ac lin 1 2.4e9 2.4e9
  let c_dm = imag(-i(vdrain))/(2*pi*2.4e9)*1e15
  let c_mm = imag(-i(vmid_force))/(2*pi*2.4e9)*1e15
  set c_dm_text = "$&c_dm"
  set c_mm_text = "$&c_mm"
  setplot const
  destroy all
  echo "core_cm $vm_text $c_dm_text $c_mm_text"
  let j = j + 1
end
.endc
