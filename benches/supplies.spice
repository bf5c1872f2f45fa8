* The wake-up count after the reset is clocked by a burst of 44 edges at 100 MHz, and the
* conversion clock takes over four edges before the first sample. The count then costs 0.44 us of
* every run in place of 45 clock periods. pd_wake and the logic testbench run it at the conversion
* clock.
.param reset_release={1.2*period} burst_period=10n burst_edges=44
.param clock_start={reset_release+burst_edges*burst_period+period/2}

* conversions start this much later than they would without the count
.param wake_shift={clock_start-period/2}
.csparam wake_shift={wake_shift}

* supply, references, clock and reset through their source impedances
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5
vrefp_s vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vrefn_s vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
vclk_burst clk_s clk_run pulse(0 {vdd} {reset_release+burst_period/2} 1n 1n {burst_period/2-1n} {burst_period} {burst_edges})
vclk_s clk_run 0 pulse(0 {vdd} {clock_start} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50
vrst_s rst_s 0 pwl(0 0 {reset_release} 0 {reset_release+1n} {vdd})
rrst rst_s rst_n 50
