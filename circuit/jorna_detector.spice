* jorna_detector: test-mode peak detector on the amplifier output, with a matched replica for the threshold.
* Drives: the comparator inputs det and rep. Loads `out` by about 25 fF. Draws nothing while ten is low.
.subckt jorna_detector out det rep vbd vbr ten det_rst iptat_det vdd vss

* TEST-MODE ENABLE
* ten low opens the bias input, so the PTAT source upstream stops, and grounds the sink gates.
* Transmission gate: the diode sits at 0.5 V, too high for an NMOS switch alone at ss_hot.
XMen iptat_det ten nsink vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=4.68u pd=9.36u
XMenp iptat_det tenb nsink vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=4.68u pd=9.36u
XMoff nsink tenb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMip tenb ten vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMin tenb ten vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* SINK MIRROR, 2:1:1
* L = 6 um keeps gm/ID near 10 for matched sinks; each sink still sees 0.22 V at ss_cold.
XMd1 nsink nsink vss vss sg13_lv_nmos w=3u l=6u ng=2 as=0.51p ad=0.51p ps=4.02u pd=4.02u
XMd2 nsink nsink vss vss sg13_lv_nmos w=3u l=6u ng=2 as=0.51p ad=0.51p ps=4.02u pd=4.02u
XMsd det nsink vss vss sg13_lv_nmos w=3u l=6u ng=2 as=0.51p ad=0.51p ps=4.02u pd=4.02u
XMsr rep nsink vss vss sg13_lv_nmos w=3u l=6u ng=2 as=0.51p ad=0.51p ps=4.02u pd=4.02u

* DETECTOR
* Cc = 400 fF is 15x the base node, so its spread moves the gain by < 0.05 dB; bottom plate on `out`.
XCc base out cap_cmim w=16.3u l=16.3u
XRb base vbd vss rppd w=0.5u l=46u b=0
* Four Nx = 1 devices at 1.25 uA each: low VBE at -40 C. The kit draws 10% of area mismatch per device
* whatever its size, so only separate devices average the replica offset down (1.8 mV sigma at tt).
XQd1 vdd base det vss npn13G2 Nx=1
XQd2 vdd base det vss npn13G2 Nx=1
XQd3 vdd base det vss npn13G2 Nx=1
XQd4 vdd base det vss npn13G2 Nx=1
* 0.5 pF: 3 ns settling at 5 uA, 1.7 mV ripple at 6 GHz.
XCh det vss cap_cmim w=18.3u l=18.3u
* Weak pull-down: det sits 45-90 mV under its final level, while the base droops only a few mV.
XMrst det det_rst vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* ten low parks the emitter at vdd, so the idle follower has a defined, reverse-biased B-E junction.
XMpark det ten vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* REPLICA
XCcr baser vss cap_cmim w=16.3u l=16.3u
XRbr baser vbr vss rppd w=0.5u l=46u b=0
XQr1 vdd baser rep vss npn13G2 Nx=1
XQr2 vdd baser rep vss npn13G2 Nx=1
XQr3 vdd baser rep vss npn13G2 Nx=1
XQr4 vdd baser rep vss npn13G2 Nx=1
XChr rep vss cap_cmim w=18.3u l=18.3u
XMrstr rep vss vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMparkr rep ten vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* WIRE LOADS
Cw_out out vss 3f   ; Cc bottom plate and wire
Cw_base base vss 3f
Cw_baser baser vss 3f
Cw_det det vss 3f
Cw_rep rep vss 3f
Cw_nsink nsink vss 3f
Cw_tenb tenb vss 1f
.ends
