comparator input-referred noise
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and bias
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
xbias vdd 0 vrefp vrefn vbn vcm_bias 0 bias

* estimate from .noise (ngspice has no periodic noise analysis): the preamp with the latch in reset as its load
* dac-like source, noiseless because the dac noise is counted as kt/c
vcm cm 0 0.9
vdiff inp_src cm dc 0 ac 1
rinp inp_src inp 75 noisy=0
rinn cm inn 75 noisy=0
* dac top plate, as in comp_delay
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=46.67 l=46.67
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=46.67 l=46.67
cwinp inp 0 90f
cwinn inn 0 90f

* latch clock held low (reset)
vclk clk_src 0 0
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

xpre inp inn prep pren vbn 0 vdd vdd 0 preamp
xlatch prep pren clk outp outn vdd 0 strongarm
xoutbuf outp 0 0 vdd vdd comp_out sky130_fd_sc_hd__buf_1

.nodeset v(outp)=0 v(outn)={vdd}

.control
noise v(prep,pren) vdiff dec 20 1k 10g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let noise_uv = 1e6*onoise_total/noise1.gain
echo "input_noise_uv = $&noise_uv"
echo "preamp_gain = $&noise1.gain"
.endc
.end
