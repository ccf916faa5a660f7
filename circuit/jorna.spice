* jorna: the whole amplifier as a user sees it. Core, coils, the input pad, trim DAC, test-mode detector and
* comparator. out is an on-die net into the mixer, with no pad: the mixer's input returns to vss, so the load's
* current closes on the die. A pad on out, bonded or probed against the board, would send that current back
* through the down-bonds that also close Q1's input loop (least mu 0.39 at 6.7 GHz, ff_cold, 0.2 nH: the plan's
* review, the stability deck with port 2 on the board).
* Decks include this file; it is never listed as a cell. The trim logic (jorna_sar.spice) sits outside it.
.include coils.spice

* RF PAD
* The kit's bondpad model is an empty placeholder, so the pad's load stands beside it. An 80 um TopMetal2
* pad over substrate: 6400 um2 x 3.233 aF/um2 plus 320 um x 31.175 aF/um, the TopMetal2-to-substrate area and
* fringe figures of the kit's Magic extraction rules (ihp-sg13g2-extract.tech, nominal style): 30.7 fF.
* The kit gives no substrate resistivity, so the series substrate resistance is taken where it makes the pad
* lossiest at 6 GHz, R = 1 / (w C) = 865 ohm.
.subckt jorna_pad pad vss
Xbondpad pad bondpad size=80u
Cpad pad sub 30.7f
Rsub sub vss 865
.ends

* Q1 WIRING
* The extraction is capacitance only, so the drawn base and emitter straps of Q1, from the core's b and e
* ports to the devices, stand here as resistors. Their values are computed from the drawn shapes with the
* kit's sheet and via figures by layout/core.py (build/gds/jorna_core.wiring.json; tests/test_layout.py
* holds these lines to it).
.subckt jorna_wiring b b_q1 e e_q1
Rwire_b b b_q1 0.085
Rwire_e e e_q1 0.174
.ends

.subckt jorna rfin out vdd vss d0 d1 d2 d3 d4 ten det_rst vbd vbr clk cmp
Xcore rfin lb b_q1 e_q1 tank_p tank_s out vb2 iptat_dac iptat_det vdd vss jorna_core
Xcoils rfin lb b e tank_p tank_s vdd vss jorna_coils
Xpad_rfin rfin vss jorna_pad
Xdac d0 d1 d2 d3 d4 vb2 iptat_dac vdd vss jorna_dac
Xdetector out det rep vbd vbr ten det_rst iptat_det vdd vss jorna_detector
Xcomparator det rep clk ten cmp vdd vss jorna_comparator

Xwiring b b_q1 e e_q1 jorna_wiring
.ends
