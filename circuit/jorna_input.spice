* jorna_input: inductively degenerated npn13G2 common-emitter input with its pad shunt capacitor.
* Drives: the cascode node x. Match: Lb + Le (coils) series-resonate Cx + Cpi through Cdc; L1 || C1 at the pad.
.subckt jorna_input rfin lb b e x vss ibias

* PAD SHUNT AND DC BLOCK
XC1 rfin vss cap_cmim w=22.66u l=22.66u     ; 0.774 pF: with the bondpad at the top level, the shunt resonator of L1 near 3.8 GHz
XCdc rfin lb cap_cmim w=63.19u l=63.19u     ; 6 pF: large against Ct, so it only trims the series resonance

* INPUT DEVICE
* Four Nx = 10 devices, the PCell's largest, side by side: a quarter of the base and emitter resistance of
* one, which carried most of the 6 GHz noise (nf_6g 5.39 dB with two, 4.94 dB with four; ss_hot, code 8).
* Their added capacitance is small against Cx. 5.5 mA among them at tt.
XQ1a x b e vss npn13G2 Nx=10
XQ1b x b e vss npn13G2 Nx=10
XQ1c x b e vss npn13G2 Nx=10
XQ1d x b e vss npn13G2 Nx=10
XCx b e cap_cmim w=25.40u l=25.40u          ; 0.97 pF: sets Ct so that gm*Le/Ct + rb lands near 30 ohm

* BIAS MIRROR
* QB is fed through ten times Rb from its own collector, so its base-current drop equals that of Q1.
XQB ibias qbb vss vss npn13G2 Nx=4          ; 1:10 to Q1 at equal current density
XRbb ibias qbb vss rppd w=0.5u l=56u        ; 30 kohm, ten times Rb
XRb ibias b vss rppd w=0.5u l=5.6u          ; 3 kohm: its noise adds about 0.1 dB against 50 ohm

.ends
