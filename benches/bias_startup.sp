bias start-up from an all-zero state

* preamp tails on vbn, ten 4/1 units
.subckt tail_load vbn vdd vss
xl1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl7 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl8 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl9 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl10 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rtail vdd tail 4k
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

xdut vddb 0 vrefp vrefn vbn vcm 0 bias

xload vbn vdd 0 tail_load

* top-plate charge, 0.1 pc a conversion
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

.ic v(xcopy.nb)=0.7 v(xcopy.pg)={vdd-0.8} v(xcopy.ns)=0.07 v(vbnc)=0.7 v(xcopy.st)=0
.ic v(vcmc)={(vrefp+vrefn)/2} v(xloadc.tail)={vdd-0.4}

.control
save time v(vcm) i(vidd)
save @m.xdut.xref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstart.msky130_fd_pr__nfet_01v8[id]
save @m.xcopy.xref.msky130_fd_pr__nfet_01v8[id]
tran 10n 30u 0 10n uic

let bias = @m.xdut.xref.msky130_fd_pr__nfet_01v8[id]
let startup = abs(@m.xdut.xstart.msky130_fd_pr__nfet_01v8[id])
let reference = @m.xcopy.xref.msky130_fd_pr__nfet_01v8[id]
let last = length(time) - 1
let bias_end = bias[last]
let startup_end = startup[last]
let reference_end = reference[last]

let bias_ua = bias_end * 1e6
let startup_na = startup_end * 1e9
let reference_ua = reference_end * 1e6
let supply_ua = i(vidd)[last] * 1e6
meas tran vcm_idle_v avg v(vcm) from=9u to=10u
meas tran vcm_v avg v(vcm) from=29u to=30u
echo "bias_ua = $&bias_ua"
echo "startup_na = $&startup_na"
echo "reference_ua = $&reference_ua"
echo "supply_ua = $&supply_ua"

* a core stuck at zero current also settles at once, so the figure needs the running copy and a released start-up
let outside = abs(bias - bias_end) gt 0.05 * abs(bias_end)
let settle_us = vecmax(time * outside) * 1e6
let started = abs(bias_end - reference_end) lt 0.05 * reference_end
let running = reference_end gt 1e-6
let released = startup_end lt 0.01 * bias_end
if started and running and released
  echo "settle_us = $&settle_us"
else
  echo "no settling figure: started $&started running $&running released $&released"
end
.endc

.end
