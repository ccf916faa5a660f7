* The bias block with the core's own receiving blocks: Q1's mirror, the cascode gates on vb2, the follower's
* sink and the core's decoupling, wired as in jorna_core. The DAC stays outside, so that a bench sets its code.
* Included by the start-up and DAC settling benches.
.include circuit/jorna_bias.spice
.include circuit/jorna_input.spice
.include circuit/jorna_cascode.spice
.include circuit/jorna_tank.spice
.include circuit/jorna_buffer.spice
.include circuit/jorna_decap.spice
.include circuit/coils.spice

.subckt jorna_bias_loaded vdd vss vb2 iptat_dac
Xbias vdd vss ibias iptat_dac iptat_det iref_sf jorna_bias
Xinput rfin lb b e x vss ibias jorna_input
Xcascode x tank_p tank_s vb2 vdd vss jorna_cascode
Xtank tank_p tank_s vdd vss jorna_tank
Xbuffer tank_p out vdd vss iref_sf jorna_buffer
Xdecap vdd vss jorna_decap
Xcoils rfin lb b e tank_p tank_s vdd vss jorna_coils
Rmixer out vss 500

* DETECTOR SINK, off outside test: a diode NMOS like its input
XMdet iptat_det iptat_det vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends
