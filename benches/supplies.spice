* supply, references, clock and reset through their source impedances
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5
vrefp_s vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vrefn_s vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
vclk_s clk_s 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50
vrst_s rst_s 0 pwl(0 0 {1.2*period} 0 {1.2*period+1n} {vdd})
rrst rst_s rst_n 50
