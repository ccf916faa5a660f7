Jorna stability over the package's spread: two-port S-parameters from rfin to out at a grid of DAC codes
* The package's wires at one end of their spread (lsup, lgnd: the row's at), codes at both ends of the range,
* where the review found the least mu (0 at 6.3 GHz, 28 at 563 MHz), and between.
.include circuit/jorna.spice
.include benches/package.spice

* SUPPLY AND PORTS (50 ohm each; mu above 1 holds for every passive load, the mixer's included). Port 1 is the
* antenna's side, on the board; port 2 is the mixer's input, on the die, so its return is vss.
Vdd vdd_board 0 {vdd}
Xpackage vdd_board vdd vss jorna_package lsup={lsup} lgnd={lgnd}
V1 p1 0 dc 0 ac 1
R1 p1 rfin 50
V2 p2 vss dc 0 ac 0
R2 p2 out 50
Xjorna rfin out vdd vss d0 d1 d2 d3 d4 ten det_rst vbd vbr clk cmp jorna
Xcmp_load cmp_buf cmp vdd vss sg13g2_buf_1

* STATIC LOGIC AND TESTER LINES
Vd0 d0s 0 0
Vd1 d1s 0 0
Vd2 d2s 0 0
Vd3 d3s 0 0
Vd4 d4s 0 0
Rd0 d0s d0 100
Rd1 d1s d1 100
Rd2 d2s d2 100
Rd3 d3s d3 100
Rd4 d4s d4 100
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
set wr_singlescale
op
set vv = $&v(vdd)
foreach cc 0 1 8 14 20 28 30 31
 let b4 = floor($cc / 16)
 let b3 = floor($cc / 8) - 2 * floor($cc / 16)
 let b2 = floor($cc / 4) - 2 * floor($cc / 8)
 let b1 = floor($cc / 2) - 2 * floor($cc / 4)
 let b0 = $cc - 2 * floor($cc / 2)
 alter Vd4 dc = $&b4 * $vv
 alter Vd3 dc = $&b3 * $vv
 alter Vd2 dc = $&b2 * $vv
 alter Vd1 dc = $&b1 * $vv
 alter Vd0 dc = $&b0 * $vv
 alter V1 ac = 1
 alter V2 ac = 0
 ac dec 40 1e8 2e10
 wrdata stab_code{$cc}_port1.txt v(rfin) v(out,vss)
 alter V1 ac = 0
 alter V2 ac = 1
 ac dec 40 1e8 2e10
 wrdata stab_code{$cc}_port2.txt v(rfin) v(out,vss)
end
echo "stability_last_code = $cc"
.endc
.end
