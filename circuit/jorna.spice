* jorna: the whole amplifier as a user sees it. Core, coils, trim DAC, test-mode detector and comparator.
* Decks include this file; it is never listed as a cell. The trim logic (jorna_sar.spice) sits outside it.
.include coils.spice

.subckt jorna rfin out vdd gnd d0 d1 d2 d3 d4 ten det_rst vbd vbr clk cmp
Xcore rfin lb b e tank_p tank_s out vb2 iptat_dac iptat_det vdd gnd jorna_core
Xcoils rfin lb b e tank_p tank_s vdd gnd jorna_coils
Xdac d0 d1 d2 d3 d4 vb2 iptat_dac vdd gnd jorna_dac
Xdetector out det rep vbd vbr ten det_rst iptat_det vdd gnd jorna_detector
Xcomparator det rep clk cmp vdd gnd jorna_comparator
.ends
