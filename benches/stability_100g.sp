Jorna stability to 100 GHz: two-port S-parameters from rfin to out at every DAC code, 0.1 to 100 GHz
* Once, outside CI (make package): the follower's negative conductance at tank_p grows with frequency.
.include circuit/jorna.spice
.include benches/package.spice

* SUPPLY AND PORTS (50 ohm each; mu above 1 holds for every passive load, the mixer's included). Port 1 is the
* antenna's side, on the board; port 2 is the mixer's input, on the die, so its return is vss.
Vdd vdd_board 0 {vdd}
Xpackage vdd_board vdd vss jorna_package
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

* The default solver: with KLU the operating point of one code failed at ff_cold (timestep too small), as in
* the sweep's mismatch samples; this deck runs once, outside CI.

.control
set wr_singlescale
op
set vv = $&v(vdd)
foreach b4 0 1
 foreach b3 0 1
  foreach b2 0 1
   foreach b1 0 1
    foreach b0 0 1
     alter Vd4 dc = $b4 * $vv
     alter Vd3 dc = $b3 * $vv
     alter Vd2 dc = $b2 * $vv
     alter Vd1 dc = $b1 * $vv
     alter Vd0 dc = $b0 * $vv
     let code = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
     set cc = "$&code"
     alter V1 ac = 1
     alter V2 ac = 0
     ac dec 40 1e8 1e11
     wrdata stab_code{$cc}_port1.txt v(rfin) v(out,vss)
     alter V1 ac = 0
     alter V2 ac = 1
     ac dec 40 1e8 1e11
     wrdata stab_code{$cc}_port2.txt v(rfin) v(out,vss)
    end
   end
  end
 end
end
echo "stability_last_code = $cc"
.endc
.end
