Jorna split: signal split of the cascode pair against DAC code, and G6 against a supply step
* The split is read with both drains at AC ground (0 V sources to vdd), so the tank's voltage drives no current
* into them: alpha = |i(Mc2)| / |i(Mc1) + i(Mc2)| for the signal injected at x by Q1.
.include circuit/coils.spice
.include benches/blocks/core_nodes.spice
Vdd vdd 0 {vdd}
Vs src 0 dc 0 ac 1
Rs src rfin 50

* SPLIT FIXTURE: a second input and cascode pair whose drains go straight to vdd
Xinput_s rfin_s lb_s b_s e_s x_s 0 ibias_s jorna_input
Xcascode_s x_s dp_s ds_s vb2 vdd 0 jorna_cascode
Vip_s dp_s vdd 0
Vis_s ds_s vdd 0
Xbias_s vdd 0 ibias_s dac_s det_s sf_s jorna_bias
Xcoils_s rfin_s lb_s b_s e_s tp_s ts_s vdd 0 jorna_coils
Vs_s src_s 0 dc 0 ac 1
Rs_s src_s rfin_s 50
Rdac_s dac_s 0 1k
Rdet_s det_s 0 1k
Rsf_s sf_s 0 1k
Rtp_s tp_s vdd 1
Rts_s ts_s vdd 1

.control
op
set vv = $&v(vdd)
foreach code 0 4 8 12 16 20 24 28 31
 let b4 = floor($code / 16)
 let b3 = floor(($code - 16*b4) / 8)
 let b2 = floor(($code - 16*b4 - 8*b3) / 4)
 let b1 = floor(($code - 16*b4 - 8*b3 - 4*b2) / 2)
 let b0 = $code - 16*b4 - 8*b3 - 4*b2 - 2*b1
 alter Vd4 dc = b4 * $vv
 alter Vd3 dc = b3 * $vv
 alter Vd2 dc = b2 * $vv
 alter Vd1 dc = b1 * $vv
 alter Vd0 dc = b0 * $vv
 op
 let drop = (v(vdd) - v(vb2)) * 1e3
 set dropv = "$&drop"
 ac lin 1 2.45e9 2.45e9
 let a2 = mag(i(Vis_s)) / mag(i(Vip_s) + i(Vis_s))
 set a2v = "$&a2"
 ac lin 1 6e9 6e9
 let a6 = mag(i(Vis_s)) / mag(i(Vip_s) + i(Vis_s))
 echo "split_alpha6_c$code = $&a6"
 echo "split_alpha2g45_c$code = $a2v"
 echo "split_drop_mv_c$code = $dropv"
end

* G6 at code 16 for a 10 mV supply step
alter Vd4 dc = $vv
alter Vd3 dc = 0
alter Vd2 dc = 0
alter Vd1 dc = 0
alter Vd0 dc = 0
ac lin 1 6e9 6e9
let g0 = db(mag(v(out)))
set g0v = "$&g0"
alter Vdd dc = $vv - 0.01
ac lin 1 6e9 6e9
let g1 = db(mag(v(out))) - $g0v
echo "g6_supply_step_db = $&g1"
.endc
.end
