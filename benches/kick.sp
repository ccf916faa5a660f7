Jorna kick: a 1 ns current step into vdd, with the input open, shorted and on 50 ohm, at codes 0 and 28
* Once, outside CI (make package, ff_cold): the supply's and the output's response through the package's wires
* and the damped decoupling. A ringing that grows would show as a later window's swing above an earlier one's.
.include circuit/jorna.spice
.include benches/package.spice

* SUPPLY THROUGH THE PACKAGE, THE MIXER'S INPUT ON THE DIE
Vdd vdd_board 0 {vdd}
Xpackage vdd_board vdd vss jorna_package
Xjorna rfin out vdd vss d0 d1 d2 d3 d4 ten det_rst vbd vbr clk cmp jorna
Rload out vss 500
Cload out vss 100f
Xcmp_load cmp_buf cmp vdd vss sg13g2_buf_1

* THE INPUT: open (1 Gohm), shorted (1 mohm) or the 50 ohm source at rest, to the board
Rin rfin 0 50

* THE KICK: 2 mA drawn from vdd to vss on the die, rising in 1 ns at 20 ns (a fifth of the IP's current)
Ikick vdd vss PULSE(0 2m 20n 1n 1n 200n 400n)

* STATIC LOGIC AND TESTER LINES
Vd0 d0s 0 0
Vd1 d1s 0 0
Vd2 d2s 0 0
Vd3 d3s 0 0
Vd4 d4s 0 0
Rd0 d0s d0 100
Rd1 d1s d1 100
Rd2 d2s d2 100
Rd3 d3s d3 100
Rd4 d4s d4 100
Vten ten 0 0
Vrst det_rst 0 0
Vclk clk 0 0
Vvbd vbd_t 0 {vdd-0.1}
Rvbd vbd_t vbd 10k
Vvbr vbr_t 0 {vdd-0.1}
Rvbr vbr_t vbr 10k

* The default solver, rshunt as in the system bench's decks: with KLU the transient's operating point failed
* at ff_cold; this deck runs once, outside CI.
.options rshunt=1e12

.control
op
set vv = $&v(vdd)
foreach code 0 28
 foreach k 1 2 3
  if $k = 1
   set lab = open
   let rin = 1e9
  end
  if $k = 2
   set lab = short
   let rin = 1e-3
  end
  if $k = 3
   set lab = r50
   let rin = 50
  end
  let b4 = floor($code / 16)
  let b3 = floor($code / 8) - 2 * floor($code / 16)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  alter Vd4 dc = $&b4 * $vv
  alter Vd3 dc = $&b3 * $vv
  alter Vd2 dc = $&b2 * $vv
  alter Vd1 dc = 0
  alter Vd0 dc = 0
  alter Rin = $&rin
  save v(vdd) v(vss) v(out) v(rfin)
  tran 5p 120n 0 5p
  let sup = v(vdd) - v(vss)
  let mix = v(out) - v(vss)
  * the supply's settled level: its mean over the last 20 ns
  meas tran sup_end avg sup from=100n to=120n
  let dev = abs(sup - sup_end)
  * settling: the last time the supply comes within 1 mV of its end level
  meas tran sup_last when dev=1m fall=last
  meas tran sup_drop min sup from=20n to=60n
  meas tran sup_before avg sup from=10n to=20n
  * the output's swing in three windows after the step: a growing ringing would rise window to window
  meas tran mix_pp1 pp mix from=22n to=42n
  meas tran mix_pp2 pp mix from=42n to=62n
  meas tran mix_pp3 pp mix from=80n to=100n
  meas tran in_pp1 pp v(rfin) from=22n to=42n
  meas tran in_pp3 pp v(rfin) from=80n to=100n
  let settle_ns = (sup_last - 20n) * 1e9
  let dip_mv = (sup_before - sup_drop) * 1e3
  let g1 = mix_pp1 * 1e3
  let g2 = mix_pp2 * 1e3
  let g3 = mix_pp3 * 1e3
  let i1 = in_pp1 * 1e3
  let i3 = in_pp3 * 1e3
  echo "kick_c{$code}_{$lab}_dip_mv = $&dip_mv"
  echo "kick_c{$code}_{$lab}_settle_ns = $&settle_ns"
  echo "kick_c{$code}_{$lab}_out_pp1_mv = $&g1"
  echo "kick_c{$code}_{$lab}_out_pp2_mv = $&g2"
  echo "kick_c{$code}_{$lab}_out_pp3_mv = $&g3"
  echo "kick_c{$code}_{$lab}_rfin_pp1_mv = $&i1"
  echo "kick_c{$code}_{$lab}_rfin_pp3_mv = $&i3"
  destroy all
 end
end
.endc
.end
