.param f0=2.4e9
.param duty=0.5
.param spread=1
.param ton=0
.param period={1/f0}
.param bit0={ton-2*floor(ton/2)}
.param bit1={floor(ton/2)-2*floor(ton/4)}
.param bit2={floor(ton/4)}
.csparam vdd_value={vdd}
.csparam period_value={period}
.csparam duty_value={duty}
.csparam spread_value={spread}

* supplies and on-time code
vsupply vdd 0 {vdd}
vton0 ton0 0 {bit0*vdd}
vton1 ton1 0 {bit1*vdd}
vton2 ton2 0 {bit2*vdd}

* cascode gate from the bias block, enabled
xbias vdd vcas vdd 0 pa_bias

* drive from 50 ohm with 40 ps edges, rising at the start of each period
vdrive source 0 dc 0 pulse(0 {vdd} 0 40p 40p {duty*period-40p} {period})
rdrive source rf_in 50
xpredrv rf_in vdd ton0 ton1 ton2 drv vdd 0 pa_predrv

* drain held at the supply, trim code 0
vdrain drain 0 dc {vdd}
xcore drv drain vcas 0 0 0 vdd 0 pa_core

.save v(xcore.gate) v(vcas)

.control
let period = period_value
let half = vdd_value/2
set half_text = "$&half"
let t_start = 2*period
let t_stop = 3.75*period
set t_start_text = "$&t_start"
set t_stop_text = "$&t_stop"
let duty_main = duty_value
set duty_main_text = "$&duty_main"
let main_pct = vector(8)
let low_pct = vector(8)
let high_pct = vector(8)
set duties = ( $duty_main_text )
if spread_value > 0.5
  set duties = ( $duty_main_text 0.4 0.6 )
end

* on-time over the third period, codes 0 to 7 at each duty
* The gate enters the third period either still high from the last pulse or low. The run goes on
* for three quarters of a period past it, so the pulse's far edge is found whatever the
* predriver's delay, for any on-time up to 75% of the period.
let pass = 0
foreach d $duties
  foreach k 0 1 2 3 4 5 6 7
    alterparam duty=$d
    alterparam ton=$k
    reset
    tran 1p $t_stop_text 0 4p
    meas tran gate_start find v(xcore.gate) at=$t_start_text
    if gate_start > half
      meas tran fall_at when v(xcore.gate)=$half_text fall=1 td=$t_start_text
      set fall_text = "$&fall_at"
      meas tran rise_at when v(xcore.gate)=$half_text rise=1 td=$fall_text
      let on_time = period - (rise_at - fall_at)
    else
      meas tran rise_at when v(xcore.gate)=$half_text rise=1 td=$t_start_text
      set rise_text = "$&rise_at"
      meas tran fall_at when v(xcore.gate)=$half_text fall=1 td=$rise_text
      let on_time = fall_at - rise_at
    end
    let pct = 100*on_time/period
    echo "ontime_width $k $d $&pct"
    if pass = 0
      let main_pct[$k] = pct
      let m = 0
      while m < 64
        let t_point = period*m/64
        let t_at = 2*period + t_point
        set t_at_text = "$&t_at"
        meas tran gate_at find v(xcore.gate) at=$t_at_text
        meas tran vcas_at find v(vcas) at=$t_at_text
        echo "ontime_gate $k $&t_point $&gate_at $&vcas_at"
        let m = m + 1
      end
    end
    if pass = 1
      let low_pct[$k] = pct
    end
    if pass = 2
      let high_pct[$k] = pct
    end
  end
  let pass = pass + 1
end

* figures
let spread_pct = 0
foreach k 0 1 2 3 4 5 6 7
  let value = main_pct[$k]
  echo "ontime_code{$k}_pct = $&value"
  let top = value
  let bottom = value
  if spread_value > 0.5
    if low_pct[$k] > top
      let top = low_pct[$k]
    end
    if high_pct[$k] > top
      let top = high_pct[$k]
    end
    if low_pct[$k] < bottom
      let bottom = low_pct[$k]
    end
    if high_pct[$k] < bottom
      let bottom = high_pct[$k]
    end
    if top - bottom > spread_pct
      let spread_pct = top - bottom
    end
  end
end
if spread_value > 0.5
  echo "ontime_duty_spread_pct = $&spread_pct"
  echo "ontime_longest_pct = $&top"
end
.endc
