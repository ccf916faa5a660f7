detector step and re-acquire at 142 mV peak, 6 GHz

* SUPPLIES AND TESTER LINES
Vsup vdd 0 {vdd}
Vbias vbias 0 {vdd}
Vbd vbd_force 0 {vdd-0.1}
Rbd vbd_force vbd 10k
Vbr vbr_force 0 {vdd-0.1}
Rbr vbr_force vbr 10k

* PTAT BIAS, SOURCED BY A PMOS MIRROR AS IN THE BIAS BLOCK
Bptat pgate 0 I=10u*(temper+273.15)/300.15
XPd pgate pgate vbias vbias sg13_lv_pmos w=4u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XPo ptat pgate vbias vbias sg13_lv_pmos w=4u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
Vipt ptat iptat_det 0

* CONTROLS
Vten ten_drive 0 {vdd}
Rten ten_drive ten 100
Vrst rst_drive 0 pulse(0 {vdd} 80n 0.3n 0.3n 39.7n 1)
Vclk clk_drive 0 pulse({vdd} 0 20n 0.3n 0.3n 19.7n 40n)
Rclk clk_drive clk 100
Rrst rst_drive det_rst 100

* BUFFER OUTPUT: 6 GHz TONE, 40 OHM, 2 PF; MIXER LOAD
.param atone=0.5
Vtone tone 0 dc 0 ac 1 sin(0 {atone} 6g 0 0)
Rsf tone sfo 40
Cout sfo out 2p
Rmix out 0 500
Cmix out 0 100f
Vcin out out_det 0

X1 out_det det rep vbd vbr ten det_rst iptat_det vdd 0 jorna_detector

* NEXT STAGE: THE COMPARATOR, CLOCKED, INTO THE LOGIC
Vcmp vdd_cmp 0 {vdd}
X2 det rep clk ten cmp vdd_cmp 0 jorna_comparator
.include sg13g2_stdcell.spice
Xload cmp_buf cmp vdd_cmp 0 sg13g2_buf_1

* RIPPLE FILTER FOR THE MEASUREMENT
Ediff diff 0 det rep 1
Rflt diff diff_f 1k
Cflt diff_f 0 0.2p

.control
set num_threads=1

* the tester's vthr: det_step_mv at tt
set vthr = 86.07e-3

* idle: test mode off
alter vten dc=0
op
let idd_off = abs(i(vsup))*1e9
let ipt_off = abs(i(vipt))*1e9
let ivb_off = (abs(i(vbd))+abs(i(vbr)))*1e9
echo "det_idd_off_na = $&idd_off"
echo "det_ipt_off_na = $&ipt_off"
echo "det_ivb_off_na = $&ivb_off"

* test mode on, no tone
alter vten dc={vdd}
op
let idd_on = abs(i(vsup))*1e6
let ipt_on = abs(i(vipt))*1e6
let det_dc = v(det)
let rep_dc = v(rep)
let offset_dc = (v(det)-v(rep))*1e3
echo "det_idd_on_ua = $&idd_on"
echo "det_ipt_on_ua = $&ipt_on"
echo "det_level_v = $&det_dc"
echo "rep_level_v = $&rep_dc"
echo "det_rep_offset_mv = $&offset_dc"

* input capacitance and the tone for 142 mV peak
ac lin 1 6g 6g
let yin = i(vcin)/v(out)
let cin = imag(yin)/(2*pi*6e9)*1e15
let cin_ff = real(cin)
let div = 20*log10(abs(v(x1.base)/v(out)))
let div_db = real(div)
echo "det_cin_ff = $&cin_ff"
echo "det_div_db = $&div_db"
let gout = abs(v(out))
let atone_set = 0.142/gout
set atone_1 = "$&atone_set"
alterparam atone = $atone_1
reset

tran 5p 300n 0 5p
meas tran out_max max v(out) from=250n to=280n
meas tran out_min min v(out) from=250n to=280n
let out_pk = (out_max - out_min)/2

* det - rep as the comparator sees it, just before its deciding edges
meas tran step_a find v(diff_f) at=219.65n
meas tran step_b find v(diff_f) at=259.65n
let step_edge = (step_a + step_b)/2
meas tran rst_low avg v(diff) from=115n to=120n
meas tran first_edge find v(diff_f) at=139.65n

* re-acquire: det_rst falls at 120.15 ns, the next decision is at 140.15 ns
let err = abs(v(diff_f) - step_edge)
meas tran t_set when err=1m cross=last from=120.15n to=139.65n
let out_mv = out_pk*1e3
let step_mv = step_edge*1e3
let reset_mv = rst_low*1e3
let settle_ns = (t_set-120.15e-9)*1e9
let first_err_mv = (first_edge - step_edge)*1e3
echo "det_out_pk_mv = $&out_mv"
echo "det_step_mv = $&step_mv"
echo "det_reset_mv = $&reset_mv"
echo "det_settle_ns = $&settle_ns"
echo "det_first_err_mv = $&first_err_mv"

* conversion: the peak on out that gives vthr, from a second amplitude
set a1 = "$&out_pk"
set s1 = "$&step_edge"
let atone_2 = $atone_1*1.05
if step_edge > $vthr
  let atone_2 = $atone_1*0.95
end
alterparam atone = $&atone_2
reset
tran 5p 75n 0 5p
meas tran out_max2 max v(out) from=45n to=75n
meas tran out_min2 min v(out) from=45n to=75n
meas tran step_2 find v(diff_f) at=59.65n
let a2 = (out_max2 - out_min2)/2
let a_th = $a1 + ($vthr - $s1)*(a2 - $a1)/(step_2 - $s1)
let conv_db = 20*log10(a_th/0.142)
echo "det_conv_db = $&conv_db"
.endc
.end
