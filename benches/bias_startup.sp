bias start-up after a supply ramp from an all-zero state and after power-down
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/bias.spice
.include spice/preamp.spice

* supply ramp at 0, power-down from 14 us to 18 us, end at 32 us
.param pd_on=14u pd_off=18u

* the preamp in normal mode as the tail load on vbn, inputs at the top plates' common mode
.subckt tail_load vbn vdd vss
vcm_in cm vss 0.9
rinp cm inp 143
rinn cm inn 143
vfast_src fast_src vss 0
rfast fast_src fast_pin 50
xfastbuf fast_pin vss vss vdd vdd fast sky130_fd_sc_hd__buf_1
xfastinv fast_pin vss vss vdd vdd fast_b sky130_fd_sc_hd__inv_1
xpre inp inn outp outn vbn fast fast_b vdd vss preamp
* estimated wire load
cvbn vbn vss 0.1p
.ends tail_load

* supply and reference ramps
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 1
vidd vdd vddb 0
vrp refp 0 pwl(0 0 1u {vrefp})
rrp refp vrefp 10
vrn refn 0 pwl(0 0 1u {vrefn})
rrn refn vrefn 10

* power-down pin
vpd pd_src 0 pwl(0 0 {pd_on} 0 {pd_on+1n} {vdd} {pd_off} {vdd} {pd_off+1n} 0)
rpd pd_src pd 50

xdut vddb 0 vrefp vrefn vbn vcm pd bias

xload vbn vdd 0 tail_load

* top-plate charge, 0.1 pc a conversion; the pulses run on through power-down, more than the array draws there
ivcm vcm 0 pulse(0 1u 10u 1n 1n 99n 1u)

* reference copy, supplies up and core set to its running state
vsupc supc 0 {vdd}
rsupc supc vddc 1
vrpc refpc 0 {vrefp}
rrpc refpc vrefpc 10
vrnc refnc 0 {vrefn}
rrnc refnc vrefnc 10

xcopy vddc 0 vrefpc vrefnc vbnc vcmc 0 bias

xloadc vbnc vddc 0 tail_load

* probes: copies of the vbn diode and the start-up device held at the block's own node voltages,
* because an extracted block numbers its devices afresh and only its nets keep their names
ebias_d bias_d 0 vbn 0 1
ebias_g bias_g 0 vbn 0 1
vbias bias_d bias_m 0
xbias_probea bias_m bias_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_probeb bias_m bias_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_probec bias_m bias_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
eref_d ref_d 0 vbnc 0 1
eref_g ref_g 0 vbnc 0 1
vref ref_d ref_m 0
xref_probea ref_m ref_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_probeb ref_m ref_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_probec ref_m ref_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
estart_d start_d 0 xdut.pg 0 1
estart_g start_g 0 xdut.st 0 1
estart_s start_s 0 xdut.kick 0 1
vstart start_d start_m 0
xstart_probe start_m start_g start_s 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ic v(xcopy.nb)=0.65 v(xcopy.pg)={vdd-0.65} v(xcopy.ns)=0.06 v(vbnc)=0.65 v(xcopy.st)=0 v(xcopy.pd_b)={vdd}
.ic v(vcmc)={(vrefp+vrefn)/2}

.control
save time v(vcm) i(vidd)
save i(vbias) i(vstart) i(vref)
tran 10n 32u 0 10n uic

let bias = i(vbias)
let startup = abs(i(vstart))
let reference = i(vref)
let last = length(time) - 1
let bias_end = bias[last]
let startup_end = startup[last]
let reference_end = reference[last]

* running state before power-down, off state at its end
meas tran bias_run find bias at=13.9u
meas tran startup_run find startup at=13.9u
meas tran reference_run find reference at=13.9u
meas tran bias_off find bias at=17.9u

let bias_ua = bias_end * 1e6
let startup_na = startup_end * 1e9
let reference_ua = reference_end * 1e6
let supply_ua = i(vidd)[last] * 1e6
meas tran pd_supply avg i(vidd) from=17u to=17.9u
let pd_supply_na = pd_supply * 1e9
meas tran vcm_idle_v avg v(vcm) from=9u to=10u
meas tran vcm_pd_v avg v(vcm) from=17u to=18u
meas tran vcm_v avg v(vcm) from=31u to=32u
echo "bias_ua = $&bias_ua"
echo "startup_na = $&startup_na"
echo "reference_ua = $&reference_ua"
echo "supply_ua = $&supply_ua"
echo "pd_supply_na = $&pd_supply_na"

* settling of each case: the last time outside 5 % of the value that it reaches
let ramp_window = time lt 14u
let outside_ramp = ramp_window * (abs(bias - bias_run) gt 0.05 * abs(bias_run))
let settle_ramp_us = vecmax(time * outside_ramp) * 1e6
let restart_window = time gt 18u
let outside_restart = restart_window * (abs(bias - bias_end) gt 0.05 * abs(bias_end))
let settle_pd_us = (vecmax(time * outside_restart) - 18u) * 1e6
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_pd_us = $&settle_pd_us"

* a core stuck at zero current also settles at once, so the figure needs the running copy, a released
* start-up at the end of each case and a bias that power-down really turned off
let started = (abs(bias_run - reference_run) lt 0.05 * reference_run) * (abs(bias_end - reference_end) lt 0.05 * reference_end)
let running = (reference_run gt 1e-6) * (reference_end gt 1e-6)
let released = (startup_run lt 0.01 * bias_run) * (startup_end lt 0.01 * bias_end)
let stopped = abs(bias_off) lt 0.01 * abs(bias_end)
if started and running and released and stopped
  let settle_us = settle_ramp_us
  if settle_pd_us > settle_us
    let settle_us = settle_pd_us
  end
  echo "settle_us = $&settle_us"
else
  echo "no settling figure: started $&started running $&running released $&released stopped $&stopped"
end
.endc

.end
