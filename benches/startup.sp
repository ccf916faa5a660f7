jorna_bias start-up from a supply ramp of 10 ns and of 10 us
.include circuit/jorna_bias.spice
* Two copies of the reference with their receiving loads, each fed from its own ramp through 1 ohm.
* The operating point (DC value of the ramps) must be the on state; the ramps start from 0 V, where
* the loop could rest at zero current. The reference current is read as the drop across its resistor.

.subckt loaded vdd
Xbias vdd 0 ibias iptat_dac iptat_det iref_sf jorna_bias
XQ ibias ibias 0 0 npn13G2 Nx=8
* iptat_dac feeds the DAC itself at its reset code 14 (d1, d2 and d3 high), vb2 loaded as in jorna_cascode
Xdac 0 vdd vdd vdd 0 vb2 iptat_dac vdd 0 jorna_dac
Cgate vb2 0 0.3p
XCbypass vb2 vdd cap_cmim w=26u l=26u
XMdet iptat_det iptat_det 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsf iref_sf iref_sf 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
Cdec vdd 0 10p
.ends

Vfast sfast 0 DC {vdd} PWL(0 0 10n {vdd})
Rfast sfast vfast 1
Xfast vfast loaded
Vslow sslow 0 DC {vdd} PWL(0 0 10u {vdd})
Rslow sslow vslow 1
Xslow vslow loaded

.control
op
let vr_fast_op = v(xfast.xbias.vr)
let vr_slow_op = v(xslow.xbias.vr)
let su_op = v(xfast.xbias.su)
set vr_fast = "$&vr_fast_op"
set vr_slow = "$&vr_slow_op"
let startup_op_mv = su_op*1e3
echo "startup_op_mv = $&startup_op_mv"
* ngspice starts a transient from the DC values, so zero them: the ramps then begin at 0 V.
alter vfast dc = 0
alter vslow dc = 0
tran 2n 40u
meas tran vr_fast_end find v(xfast.xbias.vr) at=20u
meas tran vr_slow_end find v(xslow.xbias.vr) at=40u
let iref_ratio_fast = vr_fast_end/$vr_fast
let iref_ratio_slow = vr_slow_end/$vr_slow
echo "iref_ratio = $&iref_ratio_fast"
echo "iref_ratio = $&iref_ratio_slow"
meas tran t_fast_90 when v(xfast.xbias.vr)=$vr_fast*0.9 rise=1
meas tran t_slow_90 when v(xslow.xbias.vr)=$vr_slow*0.9 rise=1
let startup_fast_us = t_fast_90*1e6
let startup_slow_us = t_slow_90*1e6
echo "startup_fast_us = $&startup_fast_us"
echo "startup_slow_us = $&startup_slow_us"
.endc
.end
