* jorna_core: the drawn part of the amplifier. Input device, steering cascodes, tank capacitors, bias, buffer
* and the supply decoupling.
.include jorna_input.spice
.include jorna_cascode.spice
.include jorna_tank.spice
.include jorna_bias.spice
.include jorna_buffer.spice
.include jorna_decap.spice

.subckt jorna_core rfin lb b e tank_p tank_s out vb2 iptat_dac iptat_det vdd vss
Xinput rfin lb b e x vss ibias jorna_input
Xcascode x tank_p tank_s vb2 vdd vss jorna_cascode
Xtank tank_p tank_s vdd vss jorna_tank
Xbias vdd vss ibias iptat_dac iptat_det iref_sf jorna_bias
Xbuffer tank_p out vdd vss iref_sf jorna_buffer
Xdecap vdd vss jorna_decap
.ends
