Jorna noise: gain, noise figure and the output-noise breakdown at 6 and 2.45 GHz at one code
.include circuit/jorna.spice
.include benches/package.spice
.param code=18

* SUPPLY, SOURCE AND LOAD
Vdd vdd_board 0 {vdd}
Xpackage vdd_board vdd vss jorna_package
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
Xjorna rfin out vdd vss d0 d1 d2 d3 d4 ten det_rst vbd vbr clk cmp jorna
Rload out vss 500
Cload out vss 100f
Xcmp_load cmp_buf cmp vdd vss sg13g2_buf_1

* CODE FROM THE PARAMETER, TEST MODE OFF
Vd0 d0s 0 {vdd*(code-2*floor(code/2))}
Vd1 d1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd2 d2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd3 d3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd4 d4s 0 {vdd*floor(code/16)}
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

.control
set wr_singlescale
op
ac lin 72 2.45e9 6e9
wrdata noise_ac.txt v(out,vss)
noise v(out,vss) Vs lin 2 2.45e9 6e9 1
setplot noise1
wrdata noise_spectra.txt inoise_spectrum onoise_spectrum
set filetype=ascii
write noise_breakdown.raw all
.endc
.end
