* jorna_bias: self-biased PTAT reference, weak-inversion NMOS pair 1:8 with cascodes 1:8, no op-amp.
* I(branch) = n UT ln 8 / R, n ~ 1.15 (bulk at vss); 10 uA a branch at tt, a 5 uA finger for every output.
* R is 95 rppd units of l = 0.5 um; the jorna_dac string's unit has the same length (the heads' share of an
* rppd's resistance depends on its length alone), so the DAC's k is set by counts, widths and mirror ratios.
* Drives (sourced into the ports): ibias 600 uA (npn13G2 diode), iptat_dac 20 uA, iptat_det 10 uA,
* iref_sf 100 uA (diode NMOS), all at tt and PTAT.
.subckt jorna_bias vdd vss ibias iptat_dac iptat_det iref_sf

* PMOS MIRROR
* 8u/1u a finger at 5 uA: VSG ~0.5 V at ss_cold, vdsat 0.12 V
XMP1 vc vp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMP2 vp vp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u   ; diode

* NMOS PAIR
* 80 squares at 10 uA keep XMN1 in weak inversion (VGS 0.19-0.27 V).
* The cascodes are 8:1 like the pair, so d2 = vn + UT ln 8 and XMN2 sees the VDS of XMN1:
* with XMN2 at 0.6 V instead, DIBL raised n from 1.1 to 1.3.
XMC1 vc vc vn vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u   ; diode
XMN1 vn vn vss vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u   ; diode
XMC2_1 vp vc d2 vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMC2_2 vp vc d2 vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMC2_3 vp vc d2 vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMC2_4 vp vc d2 vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMC2_5 vp vc d2 vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMC2_6 vp vc d2 vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMC2_7 vp vc d2 vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMC2_8 vp vc d2 vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMN2_1 d2 vn vr vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMN2_2 d2 vn vr vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMN2_3 d2 vn vr vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMN2_4 d2 vn vr vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMN2_5 d2 vn vr vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMN2_6 d2 vn vr vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMN2_7 d2 vn vr vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMN2_8 d2 vn vr vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* REFERENCE RESISTOR
XR1 vr r1 vss rppd w=3u l=0.5u   ; 95 units, of the DAC string unit's length
XR2 r1 r2 vss rppd w=3u l=0.5u
XR3 r2 r3 vss rppd w=3u l=0.5u
XR4 r3 r4 vss rppd w=3u l=0.5u
XR5 r4 r5 vss rppd w=3u l=0.5u
XR6 r5 r6 vss rppd w=3u l=0.5u
XR7 r6 r7 vss rppd w=3u l=0.5u
XR8 r7 r8 vss rppd w=3u l=0.5u
XR9 r8 r9 vss rppd w=3u l=0.5u
XR10 r9 r10 vss rppd w=3u l=0.5u
XR11 r10 r11 vss rppd w=3u l=0.5u
XR12 r11 r12 vss rppd w=3u l=0.5u
XR13 r12 r13 vss rppd w=3u l=0.5u
XR14 r13 r14 vss rppd w=3u l=0.5u
XR15 r14 r15 vss rppd w=3u l=0.5u
XR16 r15 r16 vss rppd w=3u l=0.5u
XR17 r16 r17 vss rppd w=3u l=0.5u
XR18 r17 r18 vss rppd w=3u l=0.5u
XR19 r18 r19 vss rppd w=3u l=0.5u
XR20 r19 r20 vss rppd w=3u l=0.5u
XR21 r20 r21 vss rppd w=3u l=0.5u
XR22 r21 r22 vss rppd w=3u l=0.5u
XR23 r22 r23 vss rppd w=3u l=0.5u
XR24 r23 r24 vss rppd w=3u l=0.5u
XR25 r24 r25 vss rppd w=3u l=0.5u
XR26 r25 r26 vss rppd w=3u l=0.5u
XR27 r26 r27 vss rppd w=3u l=0.5u
XR28 r27 r28 vss rppd w=3u l=0.5u
XR29 r28 r29 vss rppd w=3u l=0.5u
XR30 r29 r30 vss rppd w=3u l=0.5u
XR31 r30 r31 vss rppd w=3u l=0.5u
XR32 r31 r32 vss rppd w=3u l=0.5u
XR33 r32 r33 vss rppd w=3u l=0.5u
XR34 r33 r34 vss rppd w=3u l=0.5u
XR35 r34 r35 vss rppd w=3u l=0.5u
XR36 r35 r36 vss rppd w=3u l=0.5u
XR37 r36 r37 vss rppd w=3u l=0.5u
XR38 r37 r38 vss rppd w=3u l=0.5u
XR39 r38 r39 vss rppd w=3u l=0.5u
XR40 r39 r40 vss rppd w=3u l=0.5u
XR41 r40 r41 vss rppd w=3u l=0.5u
XR42 r41 r42 vss rppd w=3u l=0.5u
XR43 r42 r43 vss rppd w=3u l=0.5u
XR44 r43 r44 vss rppd w=3u l=0.5u
XR45 r44 r45 vss rppd w=3u l=0.5u
XR46 r45 r46 vss rppd w=3u l=0.5u
XR47 r46 r47 vss rppd w=3u l=0.5u
XR48 r47 r48 vss rppd w=3u l=0.5u
XR49 r48 r49 vss rppd w=3u l=0.5u
XR50 r49 r50 vss rppd w=3u l=0.5u
XR51 r50 r51 vss rppd w=3u l=0.5u
XR52 r51 r52 vss rppd w=3u l=0.5u
XR53 r52 r53 vss rppd w=3u l=0.5u
XR54 r53 r54 vss rppd w=3u l=0.5u
XR55 r54 r55 vss rppd w=3u l=0.5u
XR56 r55 r56 vss rppd w=3u l=0.5u
XR57 r56 r57 vss rppd w=3u l=0.5u
XR58 r57 r58 vss rppd w=3u l=0.5u
XR59 r58 r59 vss rppd w=3u l=0.5u
XR60 r59 r60 vss rppd w=3u l=0.5u
XR61 r60 r61 vss rppd w=3u l=0.5u
XR62 r61 r62 vss rppd w=3u l=0.5u
XR63 r62 r63 vss rppd w=3u l=0.5u
XR64 r63 r64 vss rppd w=3u l=0.5u
XR65 r64 r65 vss rppd w=3u l=0.5u
XR66 r65 r66 vss rppd w=3u l=0.5u
XR67 r66 r67 vss rppd w=3u l=0.5u
XR68 r67 r68 vss rppd w=3u l=0.5u
XR69 r68 r69 vss rppd w=3u l=0.5u
XR70 r69 r70 vss rppd w=3u l=0.5u
XR71 r70 r71 vss rppd w=3u l=0.5u
XR72 r71 r72 vss rppd w=3u l=0.5u
XR73 r72 r73 vss rppd w=3u l=0.5u
XR74 r73 r74 vss rppd w=3u l=0.5u
XR75 r74 r75 vss rppd w=3u l=0.5u
XR76 r75 r76 vss rppd w=3u l=0.5u
XR77 r76 r77 vss rppd w=3u l=0.5u
XR78 r77 r78 vss rppd w=3u l=0.5u
XR79 r78 r79 vss rppd w=3u l=0.5u
XR80 r79 r80 vss rppd w=3u l=0.5u
XR81 r80 r81 vss rppd w=3u l=0.5u
XR82 r81 r82 vss rppd w=3u l=0.5u
XR83 r82 r83 vss rppd w=3u l=0.5u
XR84 r83 r84 vss rppd w=3u l=0.5u
XR85 r84 r85 vss rppd w=3u l=0.5u
XR86 r85 r86 vss rppd w=3u l=0.5u
XR87 r86 r87 vss rppd w=3u l=0.5u
XR88 r87 r88 vss rppd w=3u l=0.5u
XR89 r88 r89 vss rppd w=3u l=0.5u
XR90 r89 r90 vss rppd w=3u l=0.5u
XR91 r90 r91 vss rppd w=3u l=0.5u
XR92 r91 r92 vss rppd w=3u l=0.5u
XR93 r92 r93 vss rppd w=3u l=0.5u
XR94 r93 r94 vss rppd w=3u l=0.5u
XR95 r94 vss vss rppd w=3u l=0.5u

* START-UP
* With no current vn = 0, su rises and XMS3 pulls vp down and vc up. Once the loop runs, XMS2
* (half of XMN1) holds su within 20 mV of vss against the weak load, and XMS3 is off.
XMS1 su vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak load
XMS2 su vn vss vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMS3 vp su vc vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUTS
* ibias has only 0.23 V at ss_cold (VBE 0.85 V): 120 fingers keep it at vdsat + 0.12 V
XMO1 ibias vp vdd vdd sg13_lv_pmos w=960u l=1u ng=120 as=184.8p ad=182.4p ps=1022u pd=1006u
XMO2 iref_sf vp vdd vdd sg13_lv_pmos w=160u l=1u ng=20 as=32.8p ad=30.4p ps=184.2u pd=167.6u
XMO3 iptat_dac vp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMO4 iptat_det vp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

.ends jorna_bias
