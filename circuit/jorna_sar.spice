* jorna_sar_logic: the trim SAR of rtl/jorna_sar.sv, simulated by Icarus inside ngspice (XSPICE d_cosim).
* Drives: d0..d4 into jorna_dac and det_rst into jorna_detector through kit buffers powered from vdd;
* done and range_err go to the tester.
* The compiled module is build/rtl/jorna_sar_cosim.vvp, made by `make -C rtl`. Its path in sim_args starts
* with $ROOT, which signoff replaces by the project's root in a deck and in every file the deck includes, so
* the run folder's depth does not matter. A command bench or a hand run must replace $ROOT itself
* (sed "s|\$ROOT|$PWD|g" from the root) before ngspice reads the file.
* Decks include this file; it is never listed as a cell, because it holds XSPICE instances.
.subckt jorna_sar_logic clk rst_n start cmp load ci0 ci1 ci2 ci3 ci4 d0 d1 d2 d3 d4 done range_err det_rst vdd vss

* INPUT BRIDGES
* One threshold at vdd/2 with no unknown band: an X on clk would be read as a second rising edge.
Ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(cmp vss) %vd(load vss)
+ %vd(ci4 vss) %vd(ci3 vss) %vd(ci2 vss) %vd(ci1 vss) %vd(ci0 vss)]
+ [lclk lrst_n lstart lcmp lload lci4 lci3 lci2 lci1 lci0] sar_in
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

Cw_clk clk vss 2f      ; flop clock pins and wire
Cw_rst_n rst_n vss 2f
Cw_start start vss 1f
Cw_cmp cmp vss 1f
Cw_load load vss 1f
Cw_ci0 ci0 vss 1f
Cw_ci1 ci1 vss 1f
Cw_ci2 ci2 vss 1f
Cw_ci3 ci3 vss 1f
Cw_ci4 ci4 vss 1f

* LOGIC
* Vector order is MSB first: the first node of each list is i[9] and o[7] of jorna_sar_cosim.
Asar [lclk lrst_n lstart lcmp lload lci4 lci3 lci2 lci1 lci0]
+ [lcode4 lcode3 lcode2 lcode1 lcode0 ldone lrange_err ldet_rst] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jorna_sar_cosim.vvp"] delay=0.3n

* OUTPUT BRIDGES
* out_high follows the corner's supply, so the buffers see full-swing inputs at 1.08 and 1.32 V.
Aout [lcode4 lcode3 lcode2 lcode1 lcode0 ldone lrange_err ldet_rst]
+ [%vd(q4 vss) %vd(q3 vss) %vd(q2 vss) %vd(q1 vss) %vd(q0 vss) %vd(qdone vss) %vd(qrange_err vss) %vd(qdet_rst vss)]
+ sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

Cw_q0 q0 vss 1f
Cw_q1 q1 vss 1f
Cw_q2 q2 vss 1f
Cw_q3 q3 vss 1f
Cw_q4 q4 vss 1f
Cw_qdone qdone vss 1f
Cw_qrange_err qrange_err vss 1f
Cw_qdet_rst qdet_rst vss 1f

* OUTPUT BUFFERS
* buf_2 on the code: each bit fans out to a level of the DAC's switch tree.
Xbuf_d0 d0 q0 vdd vss sg13g2_buf_2
Xbuf_d1 d1 q1 vdd vss sg13g2_buf_2
Xbuf_d2 d2 q2 vdd vss sg13g2_buf_2
Xbuf_d3 d3 q3 vdd vss sg13g2_buf_2
Xbuf_d4 d4 q4 vdd vss sg13g2_buf_2
Xbuf_det_rst det_rst qdet_rst vdd vss sg13g2_buf_1
Xbuf_done done qdone vdd vss sg13g2_buf_1
Xbuf_range_err range_err qrange_err vdd vss sg13g2_buf_1

Cw_d0 d0 vss 3f        ; routing to the DAC
Cw_d1 d1 vss 3f
Cw_d2 d2 vss 3f
Cw_d3 d3 vss 3f
Cw_d4 d4 vss 3f
Cw_det_rst det_rst vss 3f
.ends jorna_sar_logic
