SAR trim search in ngspice at a 25 MHz clock: three target codes, then a reload

.include circuit/jorna_sar.spice

* SUPPLY AND TESTER LINES
Vsup vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 20n 0.3n 0.3n 19.7n 40n)
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 90n 0 90.3n {vdd})
Rrst rst_src rst_n 100
Vstart start_src 0 PWL(0 0 200n 0 200.3n {vdd} 240n {vdd} 240.3n 0
+ 1200n 0 1200.3n {vdd} 1240n {vdd} 1240.3n 0 2200n 0 2200.3n {vdd} 2240n {vdd} 2240.3n 0)
Rstart start_src start 100
Vload load_src 0 PWL(0 0 3200n 0 3200.3n {vdd} 3240n {vdd} 3240.3n 0)
Rload load_src load 100

* stored code 21
Rci0 vdd ci0 100
Rci1 0 ci1 100
Rci2 vdd ci2 100
Rci3 0 ci3 100
Rci4 vdd ci4 100

* LOGIC UNDER TEST
Xsar clk rst_n start cmp load ci0 ci1 ci2 ci3 ci4 d0 d1 d2 d3 d4 done range_err det_rst vdd 0 jorna_sar_logic

* gate load of the DAC tree and the detector switch
Cd0 d0 0 50f
Cd1 d1 0 50f
Cd2 d2 0 50f
Cd3 d3 0 50f
Cd4 d4 0 50f
Cdet det_rst 0 10f

* LOOP STAND-IN
* cmp is high while the code is below the target, as the detector reads the 6 GHz gain above 12 dB there.
* The target steps between searches: 13.5 (code 13), 0.5 (code 0), 31.5 (code 31).
Vtarget target 0 PWL(0 13.5 1100n 13.5 1101n 0.5 2100n 0.5 2101n 31.5)
Bcode vcode 0 V = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4)) / v(vdd)
Rcode vcode 0 1meg
Bloop loop 0 V = v(vdd) * 0.5 * (1 + tanh(10 * (v(target) - v(vcode))))
Rloop loop cmp 10k
Cloop cmp 0 100f

.control
tran 0.2n 3300n
let half = v(vdd)[0] / 2

* RESET AND RELOAD
meas tran vc_reset find v(vcode) at=180n > /dev/null
meas tran vc_load find v(vcode) at=3290n > /dev/null
let sar_reset_code = floor(vc_reset + 0.5)
let sar_load_code = floor(vc_load + 0.5)
echo "sar_reset_code = $&sar_reset_code"
echo "sar_load_code = $&sar_load_code"

* SEARCHES
let n = 0
foreach search mid low high
  let n = n + 1
  let t_read = n * 1000n + 100n
  meas tran vc find v(vcode) at=$&t_read > /dev/null
  meas tran vdone find v(done) at=$&t_read > /dev/null
  meas tran verr find v(range_err) at=$&t_read > /dev/null
  meas tran t_start when v(start)=$&half rise=$&n > /dev/null
  meas tran t_done when v(done)=$&half rise=$&n > /dev/null
  let code = floor(vc + 0.5)
  let done_bit = vdone gt half
  let err_bit = verr gt half
  let time_ns = (t_done - t_start) * 1e9
  echo "sar_code_$search = $&code"
  echo "sar_done_$search = $&done_bit"
  echo "sar_range_err_$search = $&err_bit"
  echo "sar_time_ns_$search = $&time_ns"
end

* EDGES INTO THE ANALOG BLOCKS
meas tran t_rst_rise when v(det_rst)=$&half rise=1 > /dev/null
meas tran t_rst_fall when v(det_rst)=$&half fall=1 > /dev/null
let sar_det_rst_ns = (t_rst_fall - t_rst_rise) * 1e9
echo "sar_det_rst_ns = $&sar_det_rst_ns"
let low10 = 0.1 * v(vdd)[0]
let high90 = 0.9 * v(vdd)[0]
meas tran t10 when v(d4)=$&low10 rise=1 > /dev/null
meas tran t90 when v(d4)=$&high90 rise=1 > /dev/null
let sar_edge_ns = (t90 - t10) * 1e9
echo "sar_edge_ns = $&sar_edge_ns"
.endc
.end
