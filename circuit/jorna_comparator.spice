* jorna_comparator: clocked comparator for the trim, cmp = 1 when det > rep.
* PMOS-input StrongARM (evaluates while clk is low) and a NOR latch that holds the decision while clk is high.
* ten low parks the StrongARM in reset and sets the latch to cmp = 0, so the idle state is defined (R47).
* Drives: one logic input (the SAR's bridge). No static current at either clock level or with ten low.
.subckt jorna_comparator det rep clk ten cmp vdd vss

* TAIL
* Small on purpose: the pair then integrates at a lower overdrive and its gain buries the latch offsets.
XMt tail clk_int vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* INPUT PAIR
* W x L = 16 um x 1 um: 0.8 mV sigma of threshold mismatch across the pair.
XM1 p1 det tail vdd sg13_lv_pmos w=16u l=1u ng=8 as=2.32p ad=2.32p ps=20.6u pd=20.6u
XM2 p2 rep tail vdd sg13_lv_pmos w=16u l=1u ng=8 as=2.32p ad=2.32p ps=20.6u pd=20.6u

* LATCH
* The latch pair refers about a fifth of its mismatch to the input: long devices keep it under 0.6 mV.
XM3 outa outb p1 vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.58p ad=1.16p ps=4.58u pd=9.16u
XM4 outb outa p2 vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.58p ad=1.16p ps=4.58u pd=9.16u
XM5 outa outb vss vss sg13_lv_nmos w=4u l=1u ng=2 as=0.58p ad=1.16p ps=4.58u pd=9.16u
XM6 outb outa vss vss sg13_lv_nmos w=4u l=1u ng=2 as=0.58p ad=1.16p ps=4.58u pd=9.16u

* RESET, clk_int high
* L = 0.5 um: their release time skews the start of integration.
XR1 p1 clk_int vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR2 p2 clk_int vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR3 outa clk_int vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XR4 outb clk_int vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u

* NOR LATCH
* outb rises when det > rep and sets q; both outputs low during reset hold it.
XL1 q1 outa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XL2 q qb q1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XL3 q outa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XL4 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XL5 qb1 outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XL6 qb q qb1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XL7 qb outb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XL8 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* OUTPUT
XO1 cmp qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XO2 cmp qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u

* TEST-MODE CLOCK GATE, clk_int = clk or not ten, as NOR2(clk, tenb) and an inverter
* With ten low the NOR's output is held by tenb, so nothing fed from vdd switches with clk (a NAND of clkb
* and ten drew 0.14 uA with clk running). The two gates delay clk_int by 0.15 to 0.3 ns, far inside a clock.
* Minimum inverter for tenb: ten is static during a trim, so its edges do not matter.
XTi1 tenb ten vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XTi2 tenb ten vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* The NOR's two PMOS in series at 2 um each, four times its parallel NMOS: two in series and the holes' lower
* mobility need the width to pull clkn up about as strongly as one NMOS pulls it down; it drives only the
* output inverter.
XNp1 nor1 tenb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XNp2 clkn clk nor1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XNn1 clkn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XNn2 clkn tenb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
* The output inverter drives the tail's gate and the four reset gates, the load that clk drove before:
* 2 / 1 um keeps its edges well under a nanosecond at ss_cold (the plan's review: 0.15 to 0.3 ns of delay).
XDi1 clk_int clkn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XDi2 clk_int clkn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* IDLE STATE, ten low
* Flips a latch left at q = 1 (ten falling on a held cmp = 1) against XL8: 0.5 um loses at ss_cold and in
* 2 of 4 mismatch samples there, 0.7 um is the edge, so 1 um.
XPu qb ten vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* WIRE LOADS
Cw_tail tail vss 2f
Cw_p1 p1 vss 1f
Cw_p2 p2 vss 1f
Cw_outa outa vss 2f
Cw_outb outb vss 2f
Cw_q q vss 1f
Cw_qb qb vss 1f
Cw_cmp cmp vss 2f
Cw_clkn clkn vss 1f
Cw_tenb tenb vss 1f
Cw_clk_int clk_int vss 2f
.ends
