Jorna sweep: gain and S11 at every DAC code
.include circuit/jorna.spice
.include benches/package.spice

* SUPPLY AND SOURCE
Vdd vdd_board 0 {vdd}
Xpackage vdd_board vdd vss jorna_package
Vs src 0 dc 0 ac 1
Rs src rfin 50

* IP, TEST MODE OFF
Xjorna rfin out vdd vss d0 d1 d2 d3 d4 ten det_rst vbd vbr clk cmp jorna
Rload out vss 500
Cload out vss 100f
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

* KLU factors this matrix (about 4800 equations on the extracted core) in a third of the time of the default
* solver, with the same figures (CI times).
.options klu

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
     * 50 MHz points: S11's windows (2.35 to 2.55, 5.9 to 6.1 GHz) and 2.45 and 6 GHz lie on the grid; against
     * 25 MHz (tt, 10 mismatch samples) every figure within 0.001 dB
     ac lin 141 1e9 8e9
     let code = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
     set cc = "$&code"
     wrdata sweep_code{$cc}.txt v(out,vss) v(rfin)
    end
   end
  end
 end
end
echo "sweep_last_code = $cc"
.endc
.end
