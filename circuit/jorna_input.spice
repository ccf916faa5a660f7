* jorna_input: inductively degenerated npn13G2 common-emitter input with its pad shunt capacitor.
* Drives: the cascode node x. Match: Lb + Le (coils) series-resonate Cx + Cpi through Cdc; L1 || C1 at the pad.
.subckt jorna_input rfin lb b e x gnd ibias

* PAD SHUNT AND DC BLOCK
XC1 rfin gnd cap_cmim w=22.66u l=22.66u     ; 0.774 pF: with the 60 fF pad, the shunt resonator of L1 near 3.8 GHz
Cpad rfin gnd 60f                           ; estimated 80 um pad on TopMetal2, until drawn
XCdc rfin lb cap_cmim w=63.19u l=63.19u     ; 6 pF: large against Ct, so it only trims the series resonance

* INPUT DEVICE
XQ1 x b e gnd npn13G2 Nx=10                 ; Nx = 10 at 5.5 mA (tt): low rb for NF at 6 GHz, VBE 0.85 V, fT 250 GHz
XCx b e cap_cmim w=25.40u l=25.40u          ; 0.97 pF: sets Ct so that gm*Le/Ct + rb lands near 30 ohm

* BIAS MIRROR
* QB is fed through ten times Rb from its own collector, so its base-current drop equals that of Q1.
XQB ibias qbb gnd gnd npn13G2 Nx=1          ; 1:10 to Q1 at equal current density
XRbb ibias qbb gnd rppd w=0.5u l=56u        ; 30 kohm, ten times Rb
XRb ibias b gnd rppd w=0.5u l=5.6u          ; 3 kohm: its noise adds about 0.1 dB against 50 ohm

* WIRE LOADS
Cw_b b gnd 5f
Cw_x x gnd 10f
Cw_ibias ibias gnd 3f
.ends
