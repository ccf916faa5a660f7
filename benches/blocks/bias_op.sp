jorna_bias operating point with its receiving loads
.include circuit/jorna_bias.spice
* ibias into an npn13G2 Nx=8 diode (jorna_input), the others into diode NMOS like the receiving blocks
* (iptat_dac into jorna_dac itself at its reset code 14; vb2 draws no current at the operating point).
* Each load sits behind a 0 V meter so that the output currents can be printed; so does the DAC's supply.

Vdd vdd 0 {vdd}
Btemp tc 0 V=temper
Xbias vdd 0 ibias iptat_dac iptat_det iref_sf jorna_bias

Vm_ibias ibias q 0
XQ q q 0 0 npn13G2 Nx=8
Vm_dac iptat_dac ndac 0
Vm_string vdd vdd_dac 0
Xdac 0 vdd vdd vdd 0 vb2 ndac vdd_dac 0 jorna_dac
Vm_det iptat_det ndet 0
XMdet ndet ndet 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vm_sf iref_sf nsf 0
XMsf nsf nsf 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

.control
op
let ut = 1.380649e-23*(v(tc)+273.15)/1.602176634e-19
let iref_ua = @n.xbias.xmp2.nsg13_lv_pmos[ids]*1e6
let ibias_ua = i(vm_ibias)*1e6
let iptat_dac_ua = i(vm_dac)*1e6
let iptat_det_ua = i(vm_det)*1e6
let iref_sf_ua = i(vm_sf)*1e6
let itotal_ua = -i(vdd)*1e6
* the DAC string draws its own current from vdd (8 x iptat_dac), metered apart
let istring_ua = i(vm_string)*1e6
let ireference_ua = itotal_ua - ibias_ua - iptat_dac_ua - iptat_det_ua - iref_sf_ua - istring_ua
let n_ref = v(xbias.vr)/(ut*ln(8))
* stack: branch A is MP1 (at vdsat) over vc; branch B is VSG(MP2) + vdsat(MC2) + V(d2)
let stack_a = v(xbias.vc) + @n.xbias.xmp1.nsg13_lv_pmos[vdss]
let stack_b = v(vdd) - v(xbias.vp) + @n.xbias.xmc2_1.nsg13_lv_nmos[vdss] + v(xbias.d2)
let stack = stack_a
if stack_b > stack_a
  let stack = stack_b
end
let headroom_mv = (v(vdd) - stack)*1e3
let stack_mv = stack*1e3
let vbe_mv = v(q)*1e3
let ibias_margin_mv = (v(vdd) - v(q) - @n.xbias.xmo1.nsg13_lv_pmos[vdss])*1e3
let startup_mv = v(xbias.su)*1e3
echo "iref_ua = $&iref_ua"
echo "ibias_ua = $&ibias_ua"
echo "iptat_dac_ua = $&iptat_dac_ua"
echo "iptat_det_ua = $&iptat_det_ua"
echo "iref_sf_ua = $&iref_sf_ua"
echo "ireference_ua = $&ireference_ua"
echo "itotal_ua = $&itotal_ua"
echo "istring_ua = $&istring_ua"
echo "n_ref = $&n_ref"
echo "stack_mv = $&stack_mv"
echo "headroom_mv = $&headroom_mv"
echo "vbe_mv = $&vbe_mv"
echo "ibias_margin_mv = $&ibias_margin_mv"
echo "startup_mv = $&startup_mv"
.endc
.end
