comparator input-referred noise
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fast_mode=0

* supply and bias
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
xbias vdd 0 vrefp vrefn vbn vcm_bias pd bias

* mode pins as at the top level, static
vpd_src pd_src 0 0
rpd pd_src pd 50
vfast_src fast_src 0 {fast_mode*vdd}
rfast fast_src fast_pin 50
xfastbuf fast_pin 0 0 vdd vdd fast sky130_fd_sc_hd__buf_1
xfastinv fast_pin 0 0 vdd vdd fast_b sky130_fd_sc_hd__inv_1

* estimate from .noise (ngspice has no periodic noise analysis): the preamp with the latch in reset as its load
* dac-like source, noiseless because the dac noise is counted as kt/c
vcm cm 0 0.9
vdiff inp_src cm dc 0 ac 1
rinp inp_src inp 143 noisy=0
rinn cm inn 143 noisy=0
* dac top plate, as in comp_delay
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=46.67 l=46.67
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=46.67 l=46.67
cwinp inp 0 90f
cwinn inn 0 90f

* latch clock held low (reset)
vclk clk_src 0 0
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* the preamp's own supply current through a zero-volt source
vpre_supply vdd vdd_pre 0
xpre inp inn prep pren vbn fast fast_b vdd_pre 0 preamp
xlatch prep pren clk outp outn vdd 0 strongarm
* output lines to the latch in the drawn converter, outside both blocks' own extractions
* (signoff extract signoff/converter.toml sar10 with the blocks' extractions subtracted)
cwprep prep 0 3.1f
cwpren pren 0 3.0f
cwpre prep pren 0.95f
xoutbuf outp 0 0 vdd vdd comp_out sky130_fd_sc_hd__buf_1

.nodeset v(outp)=0 v(outn)={vdd}

.control
let twopi = 2*3.14159265

* normal mode
noise v(prep,pren) vdiff dec 20 1k 10g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let noise_uv = 1e6*onoise_total/noise1.gain
echo "input_noise_uv = $&noise_uv"
echo "preamp_gain = $&noise1.gain"
op
let preamp_ua = i(vpre_supply)*1e6
echo "preamp_ua = $&preamp_ua"

* bandwidth from the preamp's own input, so that the source pole drops out; each stage from its own input
ac dec 100 1k 10g
let whole = mag(v(prep,pren)/v(inp,inn))
let first = mag(v(xpre.mid1p,xpre.mid1n)/v(inp,inn))
let second = mag(v(prep,pren)/v(xpre.mid1p,xpre.mid1n))
let whole_level = whole[0]/sqrt(2)
let first_level = first[0]/sqrt(2)
let second_level = second[0]/sqrt(2)
meas ac corner_hz when whole=$&whole_level fall=1
meas ac first_hz when first=$&first_level fall=1
meas ac second_hz when second=$&second_level fall=1
let bandwidth_mhz = corner_hz/1e6
let stage1_tau_ns = 1e9/(twopi*first_hz)
let stage2_tau_ns = 1e9/(twopi*second_hz)
let stage_tau_ns = stage1_tau_ns
if stage2_tau_ns > stage_tau_ns
  let stage_tau_ns = stage2_tau_ns
end
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "stage1_tau_ns = $&stage1_tau_ns"
echo "stage2_tau_ns = $&stage2_tau_ns"
echo "stage_tau_ns = $&stage_tau_ns"

* fast mode, the same analyses
alterparam fast_mode=1
reset
noise v(prep,pren) vdiff dec 20 1k 10g
setplot noise3
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise4
let noise_uv = 1e6*onoise_total/noise3.gain
echo "input_noise_fast_uv = $&noise_uv"
echo "preamp_gain_fast = $&noise3.gain"
op
let preamp_fast_ua = i(vpre_supply)*1e6
echo "preamp_fast_ua = $&preamp_fast_ua"

ac dec 100 1k 10g
let whole = mag(v(prep,pren)/v(inp,inn))
let first = mag(v(xpre.mid1p,xpre.mid1n)/v(inp,inn))
let second = mag(v(prep,pren)/v(xpre.mid1p,xpre.mid1n))
let whole_level = whole[0]/sqrt(2)
let first_level = first[0]/sqrt(2)
let second_level = second[0]/sqrt(2)
meas ac corner_fast_hz when whole=$&whole_level fall=1
meas ac first_fast_hz when first=$&first_level fall=1
meas ac second_fast_hz when second=$&second_level fall=1
let bandwidth_fast_mhz = corner_fast_hz/1e6
let stage1_tau_fast_ns = 1e9/(twopi*first_fast_hz)
let stage2_tau_fast_ns = 1e9/(twopi*second_fast_hz)
let stage_tau_fast_ns = stage1_tau_fast_ns
if stage2_tau_fast_ns > stage_tau_fast_ns
  let stage_tau_fast_ns = stage2_tau_fast_ns
end
echo "bandwidth_fast_mhz = $&bandwidth_fast_mhz"
echo "stage_tau_fast_ns = $&stage_tau_fast_ns"
.endc
.end
