* coils: lumped coil models outside the drawn core. Each coil is L with series Rs and parallel Rp,
* Rs = L w1 w2 / (Q (w1 + w2)) and Rp = L Q (w1 + w2), so that Q = 10 at exactly 2.45 and 6 GHz.

* ONE COIL
.subckt jorna_coil a b l=1n q=10
.param w1 = 1.5393804e10   ; 2 pi 2.45 GHz
.param w2 = 3.7699112e10   ; 2 pi 6 GHz
Lc a m {l}
Rs m b {l*w1*w2/(q*(w1+w2))}
Rp a b {l*q*(w1+w2)}
.ends

* COUPLED TANK COILS
* K = 0.6, the largest coupling allowed; both coils hang from VDD with their dots there.
.subckt jorna_transformer vdd tank_p tank_s l11=2.5n l22=3n k=0.6 q=10
.param w1 = 1.5393804e10   ; 2 pi 2.45 GHz
.param w2 = 3.7699112e10   ; 2 pi 6 GHz
L11 vdd mp {l11}
R11s mp tank_p {l11*w1*w2/(q*(w1+w2))}
R11p vdd tank_p {l11*q*(w1+w2)}
L22 vdd ms {l22}
R22s ms tank_s {l22*w1*w2/(q*(w1+w2))}
R22p vdd tank_s {l22*q*(w1+w2)}
K1 L11 L22 {k}
.ends

* ALL COILS
.subckt jorna_coils rfin lb b e tank_p tank_s vdd vss
XL1 rfin vss jorna_coil l=2.1n      ; pad shunt, with C1 and the pad near 3.9 GHz: re-centred for the damped return (S11 at 2.45 GHz)
XLb lb b jorna_coil l=1.21n         ; base coil
XLe e vss jorna_coil l=0.25n        ; emitter degeneration: real part gm Le / Ct, with the 0.1 nH ground return in series
XT vdd tank_p tank_s jorna_transformer l11=1.9n l22=3n k=0.6   ; small L11: 14 dB at 6 GHz and code 0, so the trim steers little
.ends
