.param load_ohm=50
xnet drain rf_out vdd_pa 0 pa_net
vsupply vdd_pa 0 dc {vdd_pa}
rload rf_out 0 {load_ohm}

* A 1 A ac current into the drain, so v(drain) reads directly as the impedance. A voltage source would
* short the choke at dc. The 1 ma dc current reads the feed's dc resistance.
idrive 0 drain dc 1m ac 1
.csparam vdd_pa_value={vdd_pa}

.control
op
let rdc = (v(drain) - vdd_pa_value)/1m
echo net_rdc $&rdc

ac lin 10 2.4e9 24e9
let freq = real(frequency)
let z_re = real(v(drain))
let z_im = imag(v(drain))
let h_re = real(v(rf_out)/v(drain))
let h_im = imag(v(rf_out)/v(drain))

let k = 0
while k < 10
  let harmonic = k + 1
  let freq_k = freq[k]
  let re_k = z_re[k]
  let im_k = z_im[k]
  echo net_z $&harmonic $&freq_k $&re_k $&im_k
  let k = k + 1
end

let k = 0
while k < 10
  let harmonic = k + 1
  let freq_k = freq[k]
  let re_k = h_re[k]
  let im_k = h_im[k]
  echo net_h $&harmonic $&freq_k $&re_k $&im_k
  let k = k + 1
end
.endc
