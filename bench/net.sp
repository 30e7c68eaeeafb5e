indoorlinkpa output network bench

* shunt capacitance of the drain: code 0 at tt, as the core block deck measures it (325.66 fF)
.param cshunt=326f
.param load_ohm=50
.csparam cshunt_value={cshunt}
.csparam load_value={load_ohm}

xnet drain rf_out vdd_pa 0 pa_net
* drain supply from the corner's vdd_pa, else vdd
.param vdd_pa={vdd}
vsupply vdd_pa 0 dc {vdd_pa}
rload rf_out 0 {load_ohm}

* 1 A ac into the drain, so v(drain) reads as its impedance; iout drives port 2 for the two-port
idrive 0 drain dc 0 ac 1
iout 0 rf_out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let f0 = 2.4e9

* loaded, at f0, 2f0 and 3f0
ac lin 3 2.4e9 7.2e9
let z = v(drain)
let h = v(rf_out)/v(drain)
let w = 2*pi*real(frequency)
let z_total = 1/(1/z + j(w*cshunt_value))
let norm = mag(z_total)*w*cshunt_value
let rejection = -db(h/h[0])

let net_eff_pct = 100*mag(v(rf_out)[0])^2/(load_value*real(z[0]))
let zdrain_re_ohm = real(z[0])
let zdrain_im_ohm = imag(z[0])
let zdrain_norm_h2 = norm[1]
let zdrain_norm_h3 = norm[2]
let rej_h2_db = rejection[1]
let rej_h3_db = rejection[2]
echo net_eff_pct = $&net_eff_pct
echo zdrain_re_ohm = $&zdrain_re_ohm
echo zdrain_im_ohm = $&zdrain_im_ohm
echo zdrain_norm_h2 = $&zdrain_norm_h2
echo zdrain_norm_h3 = $&zdrain_norm_h3
echo rej_h2_db = $&rej_h2_db
echo rej_h3_db = $&rej_h3_db

* two-port z parameters, a current into each port in turn with the load lifted
* The load stays as 1 Gohm rather than going, because the trap and the output coil have no other
* dc path to ground.
alter rload resistance = 1e9
ac lin 471 0.5e9 24e9
wrdata net_port1.dat v(drain) v(rf_out)

alter idrive acmag = 0
alter iout acmag = 1
ac lin 471 0.5e9 24e9
wrdata net_port2.dat v(drain) v(rf_out)
.endc
