* jorna_cascode: steering cascode pair. Mc1 (gate at VDD) feeds the primary, Mc2 (gate vb2) the secondary.
* Drives: the coupled tank. The split at x moves 6 GHz gain into the 2.45 GHz band as vb2 rises to VDD.
* vss is the substrate tie of both devices.
.subckt jorna_cascode x tank_p tank_s vb2 vdd vss

* STEERING PAIR
* L = 0.2 um rather than minimum: lower gm per mA cuts the noise that circulates between the two devices
* when both conduct, and lifts x to 0.35 V at ss_cold (Q1 keeps its fT down to VCE = 0.25 V).
XMc1 tank_p vdd x vss sg13_lv_nmos w=120u l=0.2u ng=48 as=17.4p ad=17.4p ps=144u pd=144u
XMc2 tank_s vb2 x vss sg13_lv_nmos w=240u l=0.2u ng=96 as=34.8p ad=34.8p ps=288u pd=288u   ; n = 2: largest split 2/3 at vb2 = VDD

* GATE BYPASS
XCvb2 vb2 vdd cap_cmim w=25.76u l=25.76u    ; 1.0 pF to VDD, not to vss: supply ripple moves both gates alike

.ends
