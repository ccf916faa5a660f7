* jorna_tank: capacitors of the magnetically coupled double-tuned load (L11, L22 and K in coils.spice).
* Poles at 2.45 GHz (secondary) and 6 GHz (primary) with k = 0.6, counting 145 and 152 fF of device drain load.
.subckt jorna_tank tank_p tank_s gnd
XC11 tank_p gnd cap_cmim w=15.6u l=15.6u    ; 0.51 pF with L11 = 1.9 nH, the same L11 C11 as before
XC22 tank_s gnd cap_cmim w=25.0u l=25.0u  ; 1.05 pF with L22 = 3 nH

.ends
