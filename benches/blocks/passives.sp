Jorna passives: coil Q at both bands and thermal noise of the bias rppd
.include circuit/coils.spice
Vt t 0 dc 0 ac 1
XL t 0 jorna_coil l=2.5n
Vn n 0 dc 0 ac 1
Rsn n r 1k noisy=0
XR r 0 0 rppd w=0.5u l=5.6u
Btemp tk 0 V = temper + 273.15

.control
op
let kelvin = v(tk)
ac lin 1 2.45e9 2.45e9
let q = abs(imag(1 / i(Vt)) / real(1 / i(Vt)))
echo "coil_q_2g45 = $&q"
ac lin 1 6e9 6e9
let q = abs(imag(1 / i(Vt)) / real(1 / i(Vt)))
echo "coil_q_6g = $&q"
ac lin 1 1e6 1e6
let h = mag(v(r))
let rppd = 1e3 * h / (1 - h)
echo "rppd_ohm = $&rppd"
set rv = "$&rppd"
noise v(r) Vn lin 1 1e6 1e6
let expect = sqrt(4 * 1.380649e-23 * $&const.kelvin * $rv) * 1e3 / ($rv + 1e3)
let ratio = onoise_spectrum / expect
echo "rppd_noise_ratio = $&ratio"
.endc
.end
