Jorna op: headroom of Q1 and the cascode, and the capacitance at x, at code 14
.include circuit/coils.spice
.include benches/blocks/core_nodes.spice
Vdd vdd 0 {vdd}
Vs src 0 dc 0
Rs src rfin 50
Ix 0 x dc 0 ac 1

.control
op
let vbe = v(b) - v(e)
let vbc = v(b) - v(x)
let vgs = v(vdd) - v(x)
let sum = vbe + vgs
let iq1 = i(Vip) + i(Vis)
echo "vbe_q1_v = $&vbe"
echo "vbc_q1_v = $&vbc"
echo "vce_q1_v = $&v(x)"
echo "vgs_mc1_v = $&vgs"
echo "vbe_plus_vgs_v = $&sum"
let iq1ma = iq1 * 1e3
echo "iq1_ma = $&iq1ma"
ac lin 1 6e9 6e9
let y = 1 / v(x)
let cx = imag(y) / (2 * 3.14159265 * 6e9) * 1e12
echo "c_x_pf = $&cx"
.endc
.end
