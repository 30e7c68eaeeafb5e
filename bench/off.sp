indoorlinkpa disabled supply current
.include spice/pa_top.spice

.param code=0
.param running=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
.param period={1/2.4e9}

* the drain supply follows vdd where the corner does not set it, since the corner's own
* parameters come after the deck's and override them
.param vdd_pa={vdd}
vpa vdd_pa 0 {vdd_pa}
vdd vdd 0 {vdd}

* drive static low or running at f0, 50 ohm source with 40 ps edges
vsrc src 0 dc 0 pulse(0 {running*vdd} 100p 40p 40p {period/2-40p} {period})
rsrc src rf_in 50

* en low, and the trim and on-time codes from the controller, both at code
ven ens 0 0
ren ens en 500
vt0 t0s 0 {bit0*vdd}
rt0 t0s trim0 1k
vt1 t1s 0 {bit1*vdd}
rt1 t1s trim1 1k
vt2 t2s 0 {bit2*vdd}
rt2 t2s trim2 1k
vn0 n0s 0 {bit0*vdd}
rn0 n0s ton0 1k
vn1 n1s 0 {bit1*vdd}
rn1 n1s ton1 1k
vn2 n2s 0 {bit2*vdd}
rn2 n2s ton2 1k

xpa rf_in en trim0 trim1 trim2 ton0 ton1 ton2 rf_out vdd_pa vdd 0 pa_top
rload rf_out 0 50

.control
set cases = ( )
foreach run 0 1
  if $run = 0
    set drive = static
  else
    set drive = running
  end
  foreach k 0 7
    alterparam running=$run
    alterparam code=$k
    reset

    * no plot may outlive its case: a failed operating point then leaves none, so the let errors
    destroy all
    save vdd_pa vdd i(vpa) i(vdd)
    op
    let idd_op = -i(vpa) - i(vdd)

    * average over 48 periods after 10 ns of settling
    * rf_in's edges push 0.2 to 0.3 ma peaks through the supplies, so a running drive holds
    * the step to 2 ps to keep their average near zero (at 5 ps it read 20 na low at ff_hot)
    if $run = 0
      tran 100p 30n
    else
      tran 1p 30n 0 2p
    end
    let idd = -i(vpa) - i(vdd)
    meas tran idd_avg avg idd from=10n to=30n
    let idd_case = idd_avg * 1e6
    echo "idd_{$drive}_code{$k}_ua = $&idd_case"
    set cases = ( $cases $&idd_case )
  end
end

compose idd_cases values $cases
let idd_ua = vecmax(idd_cases)
print idd_ua
.endc
.end
