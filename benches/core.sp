Jorna core: the drawn core alone with the lumped coils, the pads and Q1's wiring; vb2 from the DAC at its reset code
.include circuit/jorna.spice
.include circuit/jorna_dac.spice
.include benches/package.spice

* SUPPLY THROUGH THE PACKAGE, SOURCE AND LOAD AS IN THE SYSTEM BENCH
Vdd vdd_board 0 {vdd}
Xpackage vdd_board vdd vss jorna_package
Vs src 0 dc 0 ac 1
Rs src rfin 50
Rload out vss 500
Cload out vss 100f

* THE CORE, ITS COILS, THE INPUT PAD AND WIRING
Xcore rfin lb b_q1 e_q1 tank_p tank_s out vb2 iptat_dac iptat_det vdd vss jorna_core
Xcoils rfin lb b e tank_p tank_s vdd vss jorna_coils
Xpad_rfin rfin vss jorna_pad
Xwiring b b_q1 e e_q1 jorna_wiring
* iptat_det feeds the detector, which draws nothing with its test mode off: left open, as in use

* THE DAC AT THE SAR'S RESET CODE (RESET_CODE in rtl/jorna_sar.sv), d4 to d0
.param code = 14
Xdac d0 d1 d2 d3 d4 vb2 iptat_dac vdd vss jorna_dac
Vd0 d0 vss {vdd * (code - 2 * floor(code / 2))}
Vd1 d1 vss {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vd2 d2 vss {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vd3 d3 vss {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vd4 d4 vss {vdd * floor(code / 16)}

* KLU: the extracted core's matrix (about 4800 equations) factors in a third of the time (CI times)
.options klu

.control
op
ac lin 141 1e9 8e9
* the mixer's input sees out against vss, its own return on the die
let vmix = v(out) - v(vss)
meas ac g2 find vdb(vmix) at=2.45e9
meas ac g6 find vdb(vmix) at=6e9
let gmin = min(g2, g6)
echo "gain_2g45_db = $&g2"
echo "gain_6g_db = $&g6"
echo "gain_db = $&gmin"
.endc
.end
