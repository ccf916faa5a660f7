Jorna power: supply power at the nominal code, test mode off, from a transient
.include circuit/jorna.spice
.include benches/package.spice

Vdd vdd_board 0 {vdd}
Xpackage vdd_board vdd vss jorna_package
Vs src 0 dc 0
Rs src rfin 50
Xjorna rfin out vdd vss d0 d1 d2 d3 d4 ten det_rst vbd vbr clk cmp jorna
Rload out vss 500
Cload out vss 100f
Xcmp_load cmp_buf cmp vdd vss sg13g2_buf_1

* NOMINAL CODE 18 FROM THE LOGIC, TESTER LINES IDLE
Vd4 d4s 0 {vdd}
Rd4 d4s d4 100
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1s 0 {vdd}
Rd1 d1s d1 100
Vd0 d0 0 0
Vten ten 0 0
Vrst det_rst 0 0
Vclk clk 0 0
Vvbd vbd_t 0 {vdd-0.1}
Rvbd vbd_t vbd 10k
Vvbr vbr_t 0 {vdd-0.1}
Rvbr vbr_t vbr 10k

* KLU: the extracted core's matrix (about 4800 equations) factors in a third of the time (CI times)
.options klu

.control
* the operating point first: with test mode off every latch has a defined state there (R47), so the
* supply current at the operating point and over the transient's last 100 ns agree
op
let p_op = -i(Vdd) * v(vdd) * 1e3
echo "supply_op_mw = $&p_op"
tran 0.1n 200n
meas tran idd_avg avg i(Vdd) from=100n to=200n
let p = -idd_avg * v(vdd)[0] * 1e3
echo "supply_mw = $&p"
.endc
.end
