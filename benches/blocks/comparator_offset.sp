comparator offset and delay at the detector's real output levels

* SUPPLIES
Vsup vdd 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
Vbias vbias 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* PTAT BIAS, SOURCED BY A PMOS MIRROR AS IN THE BIAS BLOCK
Bptat pgate 0 I=10u*(temper+273.15)/300.15
XPd pgate pgate vbias vbias sg13_lv_pmos w=4u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XPo iptat_det pgate vbias vbias sg13_lv_pmos w=4u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* TESTER LINES: vbr = vbd + vthr at the crossing; vbd steps, then ramps up and down
.param vthr = 86.07m
Vbr vbr_force 0 {vdd-0.1+vthr}
Rbr vbr_force vbr 10k
Vbd vbd_mid 0 {vdd-0.1+vthr}
Vramp vbd_force vbd_mid pwl(0 -20m 180n -20m 180.5n 20m 400n 20m 400.5n -10m 500n -10m 3700n 10m 3800n 10m 7000n -10m)
Rbd vbd_force vbd 10k

* CONTROLS
Vten ten_drive 0 {vdd}
Rten ten_drive ten 100
Rrst det_rst 0 100
.param clk_low = 19.7n clk_period = 40n
Vclk clk_drive 0 pulse({vdd} 0 20n 0.3n 0.3n {clk_low} {clk_period})
Rclk clk_drive clk 100

* QUIET AMPLIFIER OUTPUT
Rsf sfo 0 40
Cout sfo out 2p
Rmix out 0 500
Cmix out 0 100f

X1 out det rep vbd vbr ten det_rst iptat_det vdd 0 jorna_detector
X2 det rep clk ten cmp vdd_cmp 0 jorna_comparator

* NEXT STAGE: BRIDGE INTO THE LOGIC
.include sg13g2_stdcell.spice
Xload cmp_buf cmp vdd_logic 0 sg13g2_buf_1

.control
set num_threads=1
op
let vdd_val = v(vdd)
set vdd_v = "$&vdd_val"

save v(det) v(rep) v(cmp) v(vbd_force) v(vbr_force) i(vcmp)
tran 20p 7000n 0 1n

* delay at 20 mV overdrive, from the falling edge at 220 ns
meas tran t_rise1 when v(cmp)=$vdd_v/2 rise=1 from=200n
let delay_ns = (t_rise1 - 220.15e-9)*1e9
echo "cmp_delay_ns = $&delay_ns"

* trip points of the slow ramps, taken just before the deciding edge
meas tran t_up when v(cmp)=$vdd_v/2 rise=1 from=500n
meas tran t_dn when v(cmp)=$vdd_v/2 fall=1 from=3800n
let e_up = 20.15e-9 + floor((t_up - 20.15e-9)/40e-9)*40e-9 - 0.5e-9
let e_dn = 20.15e-9 + floor((t_dn - 20.15e-9)/40e-9)*40e-9 - 0.5e-9
set e_up_v = "$&e_up"
set e_dn_v = "$&e_dn"
meas tran det_up find v(det) at=$e_up_v
meas tran rep_up find v(rep) at=$e_up_v
meas tran det_dn find v(det) at=$e_dn_v
meas tran rep_dn find v(rep) at=$e_dn_v
meas tran force_up find v(vbd_force) at=$e_up_v
meas tran force_dn find v(vbd_force) at=$e_dn_v
meas tran ref_force find v(vbr_force) at=$e_up_v
let offset_mv = ((det_up - rep_up) + (det_dn - rep_dn))/2*1e3
let hyst_mv = ((det_up - rep_up) - (det_dn - rep_dn))*1e3
let chain_mv = ((force_up + force_dn)/2 - ref_force)*1e3
let level_v = (rep_up + rep_dn)/2
echo "cmp_offset_mv = $&offset_mv"
echo "cmp_hyst_mv = $&hyst_mv"
echo "cmp_chain_offset_mv = $&chain_mv"
echo "cmp_rep_level_v = $&level_v"

* supply current while the clock idles low (after one reset), then high
meas tran i_run avg i(vcmp) from=1000n to=3000n
let run_ua = abs(i_run)*1e6
echo "cmp_idd_run_ua = $&run_ua"
alterparam clk_low = 1
reset
save i(vcmp) v(clk)
tran 20p 400n 0 1n
meas tran i_low avg i(vcmp) from=300n to=400n
let low_na = abs(i_low)*1e9
echo "cmp_idd_low_na = $&low_na"
* one decision first, so the latch leaves its metastable start
alterparam clk_low = 19.7n
alterparam clk_period = 1
reset
save i(vcmp) v(clk)
tran 20p 400n 0 1n
meas tran i_high avg i(vcmp) from=300n to=400n
let high_na = abs(i_high)*1e9
echo "cmp_idd_high_na = $&high_na"
.endc
.end
