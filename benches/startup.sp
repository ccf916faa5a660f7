jorna_bias start-up from a supply ramp of 10 ns and of 10 us, through the package
.include benches/blocks/bias_loads.spice
.include benches/package.spice
* Two copies of the reference with the core's receiving blocks and decoupling, each fed from its own ramp
* through the package's bond wires. The operating point (DC value of the ramps) must be the on state; the
* ramps start from 0 V, where the loop could rest at zero current. The reference current is read as the drop
* across its resistor.

.subckt loaded vdd_board
Xpackage vdd_board vdd vss jorna_package
Xloads vdd vss vb2 iptat_dac jorna_bias_loaded
* the DAC at its reset code 14 (d1, d2 and d3 high)
Xdac vss vdd vdd vdd vss vb2 iptat_dac vdd vss jorna_dac
.ends

Vfast sfast 0 DC {vdd} PWL(0 0 10n {vdd})
Xfast sfast loaded
Vslow sslow 0 DC {vdd} PWL(0 0 10u {vdd})
Xslow sslow loaded

.control
op
let vr_fast_op = v(xfast.xloads.xbias.vr)
let vr_slow_op = v(xslow.xloads.xbias.vr)
let su_op = v(xfast.xloads.xbias.su)
set vr_fast = "$&vr_fast_op"
set vr_slow = "$&vr_slow_op"
let startup_op_mv = su_op*1e3
echo "startup_op_mv = $&startup_op_mv"
* ngspice starts a transient from the DC values, so zero them: the ramps then begin at 0 V.
alter vfast dc = 0
alter vslow dc = 0
* The slow ramp ends at 10 us and its reference reaches 90 % by 8.6 us (ss_cold); the end value is read at 14 us.
* A step of at most 10 ns: against 2 ns (ss_cold) the same end values and 90 % times within 0.1 ns, in half the time.
tran 10n 14u
meas tran vr_fast_end find v(xfast.xloads.xbias.vr) at=4u
meas tran vr_slow_end find v(xslow.xloads.xbias.vr) at=14u
let iref_ratio_fast = vr_fast_end/$vr_fast
let iref_ratio_slow = vr_slow_end/$vr_slow
echo "iref_ratio = $&iref_ratio_fast"
echo "iref_ratio = $&iref_ratio_slow"
meas tran t_fast_90 when v(xfast.xloads.xbias.vr)=$vr_fast*0.9 rise=1
meas tran t_slow_90 when v(xslow.xloads.xbias.vr)=$vr_slow*0.9 rise=1
let startup_fast_us = t_fast_90*1e6
let startup_slow_us = t_slow_90*1e6
echo "startup_fast_us = $&startup_fast_us"
echo "startup_slow_us = $&startup_slow_us"
.endc
.end
