jorna_dac: vb2 against code, and settling after code changes
.include benches/blocks/bias_loads.spice
* The DAC is fed by the real reference, and vb2 carries its real load: Mc2's gates with the core's operating
* point and the 1 pF cap_cmim bypass to vdd of jorna_cascode. Bits come through 100 ohm with 0.3 ns edges.
* A DC sweep of Vcode sets the bits for the static table; the PWL sources drive the transient
* sequence 0 16 8 15 16 24 31 30 1 0, 250 ns a code.

Vdd vdd 0 {vdd}
Btemp tc 0 V=temper
Xloads vdd 0 vb2 iptat_dac jorna_bias_loaded
Xdac d0 d1 d2 d3 d4 vb2 iptat_dac vdd 0 jorna_dac

* BIT DRIVERS
Vcode code 0 DC 0
Vp0 p0 0 PWL(0 0 750n 0 750.3n {vdd} 1000n {vdd} 1000.3n 0 1500n 0 1500.3n {vdd} 1750n {vdd} 1750.3n 0 2000n 0 2000.3n {vdd} 2250n {vdd} 2250.3n 0)
Vp1 p1 0 PWL(0 0 750n 0 750.3n {vdd} 1000n {vdd} 1000.3n 0 1500n 0 1500.3n {vdd} 2000n {vdd} 2000.3n 0)
Vp2 p2 0 PWL(0 0 750n 0 750.3n {vdd} 1000n {vdd} 1000.3n 0 1500n 0 1500.3n {vdd} 2000n {vdd} 2000.3n 0)
Vp3 p3 0 PWL(0 0 500n 0 500.3n {vdd} 1000n {vdd} 1000.3n 0 1250n 0 1250.3n {vdd} 2000n {vdd} 2000.3n 0)
Vp4 p4 0 PWL(0 0 250n 0 250.3n {vdd} 500n {vdd} 500.3n 0 1000n 0 1000.3n {vdd} 2000n {vdd} 2000.3n 0)
Bb0 s0 p0 V={vdd}*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
Bb1 s1 p1 V={vdd}*(floor((v(code)+0.5)/2) - 2*floor(floor((v(code)+0.5)/2)/2))
Bb2 s2 p2 V={vdd}*(floor((v(code)+0.5)/4) - 2*floor(floor((v(code)+0.5)/4)/2))
Bb3 s3 p3 V={vdd}*(floor((v(code)+0.5)/8) - 2*floor(floor((v(code)+0.5)/8)/2))
Bb4 s4 p4 V={vdd}*(floor((v(code)+0.5)/16) - 2*floor(floor((v(code)+0.5)/16)/2))
Rb0 s0 d0 100
Rb1 s1 d1 100
Rb2 s2 d2 100
Rb3 s3 d3 100
Rb4 s4 d4 100

.control
* STATIC TABLE
* A code step is ~5 mV on a node near 1.2 V, so reltol 1e-4 is too coarse here (up to 0.1 mV off).
option reltol=1e-6 vntol=1e-9 abstol=1e-15
dc Vcode 0 31 1
let ut = 1.380649e-23*(v(tc)[0]+273.15)/1.602176634e-19
let drop = v(vdd) - v(vb2)
let k = drop/(ut*ln(8))
let lsb = vecmin(abs(drop[1,30] - drop[2,31]))
let off_mv = drop[0]*1e3
echo "dac_drop_mv_c0 = $&off_mv"
foreach c 1 8 15 16 24 29 30 31
  let x = drop[$c]*1e3
  echo "dac_drop_mv_c$c = $&x"
end
let k16 = k[16]
echo "dac_k16 = $&k16"
let lsb_mv = lsb*1e3
echo "dac_lsb_mv = $&lsb_mv"
let kmin = vecmin(k[1,30] - k[2,31])
let kmax = vecmax(k[1,30] - k[2,31])
echo "dac_kstep_min = $&kmin"
echo "dac_kstep_max = $&kmax"
set table = "k by code:"
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let x = k[$c]
  set table = "$table $&x"
end
echo "$table"

* SETTLING
* Settled: within 1% of the smallest code step of the static target, for good, before the next change.
* dac_settle_ns is the worst of the changes a search makes (first trial from the off code, 16 to 8 and
* 16 to 24, the tree's full switch 15 to 16, and 31 to 30 next to vdd); the others are printed too.
* Code 0 only ends a search, so 1 to 0 is printed but not judged; dac_residual_uv is what is left
* 240 ns after a judged change, against the DC table.
option reltol=1e-4 vntol=1e-6 abstol=1e-12
* A step of at most 0.25 ns: against 0.05 ns (tt, extracted core) every settling time within 0.37 ns and the
* judged one within 0.08 ns, the residual within 0.002 uV, in a fifth of the time (CI times).
tran 0.25n 2500n
let dropt = v(vdd) - v(vb2)
compose dst values 16 8 15 16 24 31 30 1 0
compose sar values 1 1 0 1 1 0 1 0 0
let tol = 0.01*dc1.lsb
let worst = 0
let residual = 0
let n = 0
foreach change 0_16 16_8 8_15 15_16 16_24 24_31 31_30 30_1 1_0
  let b = dst[n]
  let target = dc1.drop[b]
  let tedge = 250e-9*(n + 1)
  let late = (abs(dropt - target) gt tol) * (time ge tedge) * (time lt tedge + 249e-9)
  let tlast = vecmax(late*time)
  let ts = 0
  if tlast > 0
    let ts = (tlast - tedge)*1e9
  end
  echo "dac_settle_ns_$change = $&ts"
  if sar[n] > 0
    if ts > worst
      let worst = ts
    end
    let left = abs(dropt - target) * (time ge tedge + 240e-9) * (time lt tedge + 249e-9)
    if vecmax(left) > residual
      let residual = vecmax(left)
    end
  end
  let n = n + 1
end
let residual_uv = residual*1e6
echo "dac_residual_uv = $&residual_uv"
echo "dac_settle_ns = $&worst"
.endc
.end
