indoorlinkpa disabled supply current
.include spice/pa_top.spice

vpa vdd_pa 0 {vdd}
vdd vdd 0 {vdd}

* drive idle low through 50 ohm, en low from the controller, code 7
vsrc src 0 0
rsrc src rf_in 50
ven ens 0 0
ren ens en 500
vt0 t0s 0 {vdd}
rt0 t0s trim0 1k
vt1 t1s 0 {vdd}
rt1 t1s trim1 1k
vt2 t2s 0 {vdd}
rt2 t2s trim2 1k

xpa rf_in en trim0 trim1 trim2 rf_out vdd_pa vdd 0 pa_top
rload rf_out 0 50

.control
save vdd_pa vdd i(vpa) i(vdd)
* a failed operating point leaves no op plot, so the let below errors and voids the run
op
let idd_op = -i(vpa) - i(vdd)
tran 100p 40n
let idd = -i(vpa) - i(vdd)
meas tran idd_avg avg idd from=30n to=40n
let idd_ua = idd_avg * 1e6
print idd_ua
.endc
.end
