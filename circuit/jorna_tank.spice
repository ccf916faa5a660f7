* jorna_tank: capacitors of the magnetically coupled double-tuned load (L11, L22 and K in coils.spice).
* Poles at 2.45 GHz (secondary) and 6 GHz (primary) with k = 0.6, counting the devices' drain load and the
* drawn core's wiring (about 110 fF on each tank node, extracted): the two are centred on the extracted core.
* Both capacitors return to vdd, where the coils hang: each tank's circulating current (Q times the signal's)
* then closes beside the coils' tap and never crosses the decoupling, whose damping resistor would otherwise sit
* in series with the coils' loss (on vss, the damped decoupling cost 3.5 dB of G2.45 at tt). vss: the plates'
* substrate ties.
.subckt jorna_tank tank_p tank_s vdd vss
XC11 tank_p vdd cap_cmim w=15.6u l=15.6u    ; 0.365 pF with L11 = 1.9 nH: G6 at code 0 near 14 dB at ss_hot and 16 at tt
XC22 tank_s vdd cap_cmim w=25.0u l=25.0u    ; 0.94 pF with L22 = 3 nH
.ends
