* Core wired at the bench's top level so that benches reach x and the drain currents; same nets as jorna_core.
* Zero-volt sources in the drains read the cascode currents. Included by the block benches only.
.include circuit/jorna_input.spice
.include circuit/jorna_cascode.spice
.include circuit/jorna_tank.spice
.include circuit/jorna_bias.spice
.include circuit/jorna_buffer.spice
Xinput rfin lb b e x 0 ibias jorna_input
Xcascode x tank_pd tank_sd vb2 vdd 0 jorna_cascode
Vip tank_pd tank_p 0
Vis tank_sd tank_s 0
Xtank tank_p tank_s vdd 0 jorna_tank
Xbias vdd 0 ibias iptat_dac iptat_det iref_sf jorna_bias
Xbuffer tank_p out vdd 0 iref_sf jorna_buffer
Xcoils rfin lb b e tank_p tank_s vdd 0 jorna_coils
Xdac d0 d1 d2 d3 d4 vb2 iptat_dac vdd 0 jorna_dac
Xdetector out det rep vbd vbr ten det_rst iptat_det vdd 0 jorna_detector
Xcomparator det rep clk ten cmp vdd 0 jorna_comparator
Xcmp_load cmp_buf cmp vdd 0 sg13g2_buf_1
Rload out 0 500
Cload out 0 100f

* STATIC LOGIC AND TESTER LINES (test mode off)
Vd0 d0s 0 0
Vd1 d1s 0 {vdd}
Vd2 d2s 0 {vdd}
Vd3 d3s 0 {vdd}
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
