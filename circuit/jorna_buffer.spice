* jorna_buffer: NMOS source follower from the primary into the mixer input (500 ohm || 100 fF) through Cout.
* Gain 0.65 at 6 GHz: the body effect (source at 0.47 V over the substrate) sets most of the loss.
.subckt jorna_buffer tank_p out vdd vss iref_sf

* FOLLOWER
XMsf vdd tank_p sfo vss sg13_lv_nmos w=80u l=0.13u ng=32 as=11.6p ad=11.6p ps=96u pd=96u   ; 3 mA, 1/gm near 25 ohm

* OUTPUT SERIES RESISTOR
* The load's current comes back through the ground down-bonds, whose drop the input sees. 25 ohm here keeps
* that feedback low enough for a mu of 1.5 or more into any passive load, at 0.45 dB of gain.
XRout sfo sfr vss rppd w=10u l=0.7u b=0       ; 25 ohm
XCout sfr out cap_cmim w=36.46u l=36.46u    ; 2 pF: 13 ohm at 6 GHz against the 500 ohm load

* SINK
XMskd iref_sf iref_sf vss vss sg13_lv_nmos w=1.33u l=0.13u ng=1 as=0.39p ad=0.39p ps=3.2u pd=3.2u   ; 100 uA in
XMsk sfo sink_g vss vss sg13_lv_nmos w=40u l=0.13u ng=16 as=5.8p ad=5.8p ps=48u pd=48u             ; x30: 3 mA

* SINK GATE FILTER
* The mirror's noise would reach sfo after all of the gain: 20 kohm and 1 pF put the corner at 8 MHz.
XRf iref_sf sink_g vss rppd w=0.5u l=38.5u b=0
XCf sink_g vss cap_cmim w=25.8u l=25.8u

.ends
