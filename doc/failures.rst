Design failures
===============

Each entry names a failure met while the converter was designed, its cause and the fix.

Logic outputs above bit 31 in d_cosim
-------------------------------------
In the d_cosim view of the logic, sample_top and sample_top_b were both high and valid stayed
high. The shim that ``ngspice vlnggen`` compiles tests each output bit with ``1 << i``, an
``int``, and the logic has 50 outputs. The Makefile builds from a copy of the shim that shifts
``1ULL``.

Reset at time zero in d_cosim
-----------------------------
With rst_n low from time zero, the d_cosim logic did nothing until the first clock edge and the
P-side drivers started on. Verilator acts on edges only. The wrapper starts its copy of rst_n
high, so the first evaluation sees a falling edge.

Kit-cell flops misclocked in the transient
------------------------------------------
The synthesised logic as kit-cell transistors lost a bit and counted backwards (codes 895, 895
and 0 where 1023, 0 and 677 were due). One 0.47 ns time step spanned the clock edge at the
default truncation tolerance. The power testbench sets ``trtol=1``, which puts steps of 30 to
50 ps on the edges.

StrongARM repeated its last decision
------------------------------------
The first latch fed its internal nodes straight into a NAND SR latch. The load on each node
depended on the state held, and the latch repeated its previous decision with 26 mV at its
input. Each latch node now drives one equal inverter, and the inverters set a NOR SR latch.

Latch decided by truncation error
---------------------------------
With the default tolerances and time steps of 0.1 ns or more, the comparator testbench decided
the wrong way with 300 mV at the latch input. The latch regenerates in 0.1 to 0.2 ns, shorter
than the step. The comparator testbenches set ``reltol=1e-4``, and the converter testbenches set
``trtol=1``. Runs with 10 ps steps gave the same decisions and trip points.

Power figures voided by the code check
--------------------------------------
The first full run of the power testbench gave no figure. Its post script expected five codes,
but the run ended 5.1 us in, before the fifth valid pulse had fallen. The power window covers
conversions 1 to 4, and the post script now checks the four codes that the run completes.

Charge integral short at a 0.1 ns step
--------------------------------------
The first cdac_weights run read bit 9 0.03 % light against bit 5 on the schematic, where every
unit is equal, which is 0.14 LSB of weight error. ngspice restarts its integration with
backward Euler at every breakpoint of the driving sources, and the trapezoidal integral of the
source current then differs from the charge. The testbench now steps at 10 ps, and the MSB
weights agree with their unit counts within 0.001 LSB.

Extracted fringe scaled with the MIM
------------------------------------
A first model scaled every measured bit capacitance by the mismatch draw and by the cap
corner. The extracted core carries about 6.7 fF of fringe between the plates of each unit and
about 6.3 fF across the bridge, which neither moves, so the model read a drift of the 32-code
step near 0.2 LSB that the extracted core did not show. Mismatch and cap corners now add a
change of MIM capacitance alone.

Common-mode testbench short of its stress
-----------------------------------------
The first cm_codes run converted exactly at every corner, but X rose only to 1.35 to 1.39 V at
an input common mode of 0.8 V, where about 1.45 V was due, so the case that the X-switch wells
guard against was never reached. VCM started up to 0.17 V low. At the operating point the
drivers and the input switches both hold the bottom plates near 1 V, and when reset hands the
plates to the input, the step reaches VCM through the closed top-plate switches. The 8 pF
decoupling takes a few microseconds to recover. The testbench now converts five times before the
eight conversions that it judges, and X then reaches 1.45 to 1.46 V at ss_hot and tt.

Shield over the LSB group raised Cpy
------------------------------------
With the met4 shield over every channel of the drawn core, the extracted Cpy was about 84 fF,
above the 45 fF that R9 allows. The shield over the LSB group faced the Y plates across the
whole group. It was removed there, because those channels carry LSB routes only, and it is kept
round Cb and over the MSB field, the fence and the ring. Cpy is now 39.6 fF.

Bit 8 light with row straps on X
--------------------------------
The first drawn core strapped X with one met5 strap on each MSB row, and bit 8 read 0.059 LSB
light on the cdac_weights testbench. Units in different places were crossed by different lengths
of strap and met different neighbours. X is now a met5 mesh with a strap on every MSB row and
every MSB column, so every MSB unit is crossed alike, and the error of bit 8 fell to about
0.005 LSB.

Bridge by the formula
---------------------
A first sizing of Cb applied C(1 + Cpy/31C) to the MIM areas alone and came to about 8.19 um a
side, which an estimate from the extracted netlist put at about 1 LSB of systematic DNL. Magic
extracts about 6 fF of fringe between the plates of every MIM in addition to its area
capacitance, the units and Cb alike, so the formula holds for the whole capacitances, fringe
included. With the fringe counted on both sides the MIM of Cb is 8.03 um, which the cdac_weights
testbench on the extracted core confirms at every corner.

Logic pins against the power grid
---------------------------------
The first routed runs of the logic flow took up to 32 detailed-routing iterations and 8 minutes
to clear five spacing violations between met3 pins on the die edge and the met3 via pads of the
power grid at the core edge, with the core 1 um from the edge. ``CORE_MARGIN`` is now 5 um, and
detailed routing finishes clean in about 20 s.

Set flops too slow for the port rule
------------------------------------
Synthesis mapped the registers that reset to one (code_b, n_pg, sample_top, sample_bottom) to
dfstp and dfbbn flops, which take 1.2 to 1.3 ns from clock to output at ss_n40C_1v60 against
0.72 ns for a dfrtp. With 0.25 ns of setup uncertainty on every path, sample_bottom and
sample_top missed the 3 ns port rule by 0.24 and 0.09 ns. The flow keeps set flops out of
synthesis, so these are reset flops between inverters.

Switch phases miss the 3 ns port rule
-------------------------------------
At ss_n40C_1v60 sample_bottom_b misses the port rule by 1.08 ns and sample_top_b by 0.19 ns. The
buf_8 on sample_bottom_b drives about 0.74 pF of PMOS switch gates in 2.05 ns and the buf_4 on
sample_top_b about 0.28 pF in 1.45 ns, while the clock tree and a flop take 1.6 to 1.9 ns. A
buf_8 on sample_top_b would close its path. sample_bottom_b needs a faster driver than a buf_16
alone.

The input switches' PMOS gates are now split by side, each side's 0.37 pF driven by its own
buf_16 (0.8 ns), and sample_top_b has a buf_8 (0.93 ns). The falling-edge flop of
sample_bottom_b was the one size of dfrtn, whose output took 1.16 ns into the two buf_16 inputs,
so the flow keeps dfrtn out, and the flop became a dfrtp_2 behind a clock inverter (0.97 ns).
The setup slack at the slow corner is then 0.043 ns.

Normal-mode first stage too slow with equal drops
-------------------------------------------------
The first normal-mode preamplifier gave each stage about 0.3 V of drop on 0.69 um load segments,
and the first stage's own time constant came to 3.0 ns at tt and 3.3 ns at ss_cold, against
2.6 ns. The first stage's output carries about 54 fF (the first pair's drains and the second
pair's Miller capacitance) against about 12 fF on the second stage's output. An estimate taken
from the overall bandwidth, which treats both stages as equal, hid the difference. The first
stage now takes a small drop on 7.8 kohm segments and the second most of it on 27.4 kohm
segments of 0.35 um, and comp_noise measures each stage's time constant from its own nodes.

Second stage out of headroom at ss_hot
--------------------------------------
A trial with 32 um second-stage segments put the output common mode at 0.78 V at ss_hot, where
the second stage's gain fell to 2.4. The segments are 26.5 um long, which leaves the output near
0.92 V and 0.13 V of saturation margin in the StrongARM's input pair.

Normal-mode tail current low
----------------------------
With ten-finger tail units the normal mode drew 18.6 uA at tt instead of about 20 uA. The tails
sit at about 0.3 V of drain voltage against the diode-connected reference's gate voltage, so
they copy less than their width ratio. The units have eleven fingers and draw 20.4 uA.

Two-pole fit of the preamplifier with complex roots
---------------------------------------------------
The first comp_noise fitted two equal poles to the overall response of both stages, and in the
fast mode at ss_cold the fit gave complex roots, because the response carries more phase than
two poles. Each stage's corner is now taken from its own output (xpre.mid1p and xpre.mid1n for
the first stage).

Slow bias restart after power-down
----------------------------------
The first power-down scheme gated the start-up's pull-up chain with pd and clamped its node.
The bias then took 0.9 us to restart at ss_cold, and the chain's falling gates pushed the
start-up node below ground. The start-up node now stays high through power-down and a series
NMOS on pd_b breaks the start-up branch instead, so the start-up fires as soon as pd falls. The
restart takes 61 to 69 ns.

Setup slack lost to a deeper clock tree
---------------------------------------
With pd added the setup slack at the slow corner fell to 0.019 ns. The clock also reaches the
latch_clk gate, and clock tree synthesis gave the registers their own tree under an extra
clkbuf_16 root, three buffers deep (0.82 to 1.0 ns of latency). ``CTS_ARGS`` now carries
``-no_insertion_delay``, which builds one tree two buffers deep (0.62 to 0.79 ns), and the setup
slack is 0.339 ns. Cluster size, diameter and ``set_max_fanout`` changed nothing.

Output ports slower than the port rule assumes
----------------------------------------------
Once setup pressure eased, sample_bottom_b was left on a dfrtp_1 with a 0.44 to 0.46 ns
transition, and nine driver-gate ports had 0.32 to 0.39 ns, while the port rule takes each
buffer's delay at a 0.3 ns input transition. repair_design does not size flops. The SDC now
sets a 0.3 ns maximum transition on every output, flow/post_cts.tcl sizes up the flops that
drive a slow port, and the flow prints ``slew_violations``, which a row of signoff/sar10.toml
holds at 0.

Second transient of a deck with d_cosim
---------------------------------------
The first recovery_codes deck ran both clock rates in one deck with ``alterparam`` and
``reset``, and the second run read 447 for 383 and 894 for 895, codes that a run of its own
converts exactly. The shim that ``ngspice vlnggen`` compiles keeps the last outputs in a table
that a reset never clears, so outputs that equal the end of the first run are never passed on
and stay at zero (sample_top stayed low and X was never reset). Every deck with d_cosim now runs
one transient, and the two modes are two runs of the deck under the row's ``at`` conditions.

Goal on a figure that no row prints
-----------------------------------
The first full run of this revision ended in SIGNOFF FAIL. A goal held logic_flow.slew_violations
at zero, but a goal reads only the figures of rows, so the check could not find its figure.
slew_violations is now a row of signoff/sar10.toml with the other logic_flow rows.

Converter testbenches over the CI time
--------------------------------------
The same run took 35 minutes on 8 cores. signoff starts the runs in the order of their rows, so
power_fast, the last of the project's rows, started after 13 minutes and ran alone for its last
10. The planted tgate fault, which the model catches only at ss_cold, reran the model corner
after corner for 11 minutes. The comparator offset's 30 samples of 44.6 us ramps took 35 minutes
of one core in all. power_fast and pd_current are now the first of the project's rows. The
offset is found by bisection of a DC input (-4.41 to +4.66 mV over 30 samples, against -4.41 to
+4.67 mV from the ramps), the sampling testbench steps at 0.1 ns (every time constant within
0.001 ns of the 0.02 ns runs), and power_fast steps at 0.5 ns (211.47 against 211.84 uW). The
run then took 21 minutes.


Drawn preamplifier over its time constant
-----------------------------------------
The first drawing of the preamplifier read a stage_tau of 3.08 ns (first stage) and 2.69 ns
(second stage) at ss_hot against 2.6 ns, where the schematic read 2.47 and 1.15 ns. Each mid1 node
carried about 12 fF of wiring and junction, mostly to vss, to tail1 and from the large pair's own
strips, and single-finger second-stage units doubled the drain junction on the outputs. The
second-stage units now share their drain between two fingers, and the three normal-mode segments
of each first-stage load are 11.5 um long against 15.5 um, in the schematic and the layout. The
fast-mode segment is unchanged, so the fast mode keeps its load.

Drawn latch deciding the wrong way
----------------------------------
The first drawn StrongARM decided the wrong way at 0.9 mV. Each net of a pair ran as one track
per channel in whatever lane was free, which left latchn with 1.9 fF more than latchp and put
2.3 fF of clk on latchn against 0.7 fF on latchp. With whole input tracks the offset was also
-0.58 mV from their unequal coupling to tail and the latch nodes. Every channel is now the mirror
image of its partner, with each net split into a track a side and the halves joined in bridges
outside the channels, and the inputs and outputs are split the same way.

Drawn latch slowed by its risers
--------------------------------
Neighbouring latchp and latchn risers coupled the two latch nodes by 13 fF, which counts twice in
regeneration, and the decision took 3.11 ns at ss_hot. The risers are spaced so that no two latch
risers are neighbours, which leaves 4.5 fF, and the decision takes 2.64 ns.

Drawn latch over the power goal and the preamplifier's time constant
---------------------------------------------------------------------
With the first drawn latch in the converter, the normal-mode supply power rose from 75.8 to
80.6 uW at tt, over the 80 uW goal (power testbench), and stage_tau read 3.16 to 3.61 ns against
2.6 ns (comp_noise in ``signoff run signoff/sar10.toml``). That
latch had a guard ring round every device and long met4 risers, 192 fF of wiring in all, about
30 fF on each latch node, all charged at each of the ten decisions, and 9.6 fF on each input,
where the second stage's 110 kohm load sees it. The latch was redrawn in shared rows with one tap
row a type and short met2 lines (53 fF in all, 7.5 fF on each latch node, 2.3 fF on each input),
and its input pair went from 4/0.15 to 2/0.15 um to halve its gate load. The power fell to 77.0
uW and stage_tau to 2.56 ns at ss_cold.

Rules met on the way to the switch unit and the preamplifier
------------------------------------------------------------
The first switch units broke four rules. Tie contacts at a 0.34 um pitch were under the mcon
spacing, and some vss ties fell off the narrower nfet ring. The unused gate pads were under the
met1 minimum area. In a bank of four, the well rings' nsdm left a 0.14 um gap to the next unit.
Magic's generator alternates the gate contacts of a three-finger nfet between top and bottom, so
one gate was left unconnected. The ties are now at a 0.4 um pitch within each ring's own side,
the spare pads are joined or widened, the ring implant runs to the cell edges, and a poly bar
under the nfet joins its three gates. In the preamplifier, the implants of closely placed device
cells, tap pieces laid end to end at a 2.0 um pitch and off-grid via centres broke spacing and
enclosure rules. One implant box now covers each cross-quad and each load array, and the taps and
vias sit on the grid.

Block configurations refused with undrawn blocks
------------------------------------------------
The first configurations of the preamplifier, the latch and the switch unit listed all five
blocks, with only their own drawn, and each ended in SIGNOFF FAIL with its row met. signoff holds
a row only on extracted netlists, so it refused the row while the testbench used other listed
blocks without a layout. Each configuration now lists its own block alone, and the testbenches
include the schematics of the blocks they use. signoff drops those copies where a configuration
lists the block, so the converter configuration still simulates every drawn block extracted.

Normal-mode gain at the fast hot crossing
-----------------------------------------
With the drawn blocks, the crossings run read a normal-mode preamplifier gain of 10.3 at
ff_hot_low (ff devices, 1.62 V, 125 C, low resistors), against 27.2 on the previous revision. The
bias runs 45 % above its typical current there, and the second pair had 0.10 V from drain to
source (outputs at 0.81 V, tail at 0.71 V). The first stage took only 0.18 V of drop, because its
output carried about 90 fF, half of it the second pair's gate and Miller capacitance, and a larger
drop would have lengthened its time constant. The second pair is now 4/0.5 um in 1 um fingers,
which frees the first stage to take a larger drop on longer segments (21 and 14.5 um), and the
second stage's normal-mode segments are shorter (24.8 um, later 22.4 um), with its fast-mode segment longer
(28.5 um) to hold the fast-mode gain. The gain at that crossing is 28.9 with 0.21 V on the second
pair, and the row preamp_gain_hot_low holds it in signoff/sar10.toml. doc/attempts/preamp_headroom.rst
keeps every attempt.

Second pair's output lines too close on 1 um drains
---------------------------------------------------
The first drawing with the narrower second pair failed DRC: met2 spacing between an output line
and the pa load head's line (0.125 um), a met3 notch of 0.015 um where a mid1 line's via stood
0.43 um from its load head's via, and via2 cuts 0.095 um apart where an output line ended beside
its head. The old line positions lay outside the 1 um drains. The output lines and the source
line of each column are now 0.14 um wide at 0.38 um spacing, the two output lines of each column
were exchanged so that none runs beside the other net's head line, and a line that ends beside
its own head's via shares one pad with it instead of a cut of its own.

Planted switch fault out of reach of the converter
--------------------------------------------------
The first full run with the drawn switch unit reran the model corner after corner for the
tgate_pmos_width fault and could not catch it. The patch types the PMOS 1 um wide in
spice/tgate.spice, but every converter testbench now simulates the extracted unit, so the
schematic no longer reaches any simulation. The fault now belongs to signoff/tgate.toml, where
LVS finds the schematic apart from the drawn unit.

Layout pictures named after a layer
-----------------------------------
The first ``make layout-plot`` for every block stopped with "no cell", because the picture script
took the top cell's name from the file and then reused that variable for its layer names. The
cell name has a variable of its own.

Reset released before the bias
------------------------------
With the power-up case at the start of pd_wake (a 1 us supply ramp from an all-zero state, rst_n
released 0.1 us after it), the logic as it stood read 1008 as the first code of an input at the
centre of code 862 at ss_cold, then 862. A reset cleared the wake-up flag and started the
sequence on the next edge, so the first conversion ran while the bias was still settling and the
preamplifier had no gain. rst_n now sets the power-down synchroniser, the wake-up count and the
wake-up flag as pd does, so its release runs the same 48-edge count.

Decoupling over the bias refused
--------------------------------
The first floorplan put the bias's transistors and resistors under its vcm decoupling. The kit's
KLayout deck flags every poly, li, met1, diffusion and well edge under a MIM plate (capm.10) and
keeps met2 there apart, so the MIM units sit above the resistor arrays and one beside the
transistors. The bias is 0.0071 mm2 against about 0.006 mm2 in the plan.

Start-up bench on the drawn bias
--------------------------------
On the extracted bias, bias_startup stopped at an unknown subcircuit preamp and could not have
read its figures either. The bench took the preamplifier from the converter's cell list, and it
read the currents of the vbn diode and the start-up device by their instance names, which an
extracted block renumbers. The bench now includes the block schematics and measures copies of
both devices held at the block's own node voltages, whose names extraction keeps.

Probe copy of the vbn diode off by 5 to 7 percent
-------------------------------------------------
The first probe copy was the schematic's one device of three 1 um fingers, while the drawing has
three single gates on one diffusion. At tt both read 2.75 uA, but at ss_hot, ss_cold and ff_cold
the copy read 5 to 7 % away from the same leg on the schematic. The schematic and the probe now
list the diode as three 1 um units, as drawn, and both netlists read alike.

Bias faults out of reach of the extracted bias
----------------------------------------------
The two planted bias faults patched the schematic alone. With the bias's layout key in
signoff/sar10.toml the converter simulates the extraction of the unchanged drawing, so neither
fault would have reached bias_startup. Both patches now change the schematic and the drawing
alike, and their entries rebuild the GDS.

First DRC of the bias
---------------------
The first drawing had met3 spacing errors where via pads stood out of 0.3 um tracks at 0.6 um
pitch, npc spacing errors between the stacked pull-ups, a sliver of n-well at the left edge and
a met3 track 0.8 um from the side MIM unit's bottom plate, against 1.2 um. The tracks are now
0.33 um wide at 0.7 um pitch, the pull-ups share one npc area, the n-well runs to the edge and the
last power-down PMOS moved left.

X straps of the converter over the top edge
-------------------------------------------
The first converter layout took X from each core's top edge up over the top-plate switch rows
above the cores and down the slot to the preamplifier's input, about 170 um of met5 over the
grounded met4 shield. The extraction read 59.7 and 58.7 fF of top-level wiring on xp and xn,
against 30 fF each. The preamplifier's inputs lie 63 um below its top edge, so any route from
the cores' top edges is over 120 um long. X now leaves each core at its inner edge along the MSB
row strap nearest the input, over the core's grounded dummy column, and the top-plate switches
stand as turned columns in the slots beside the inputs. The straps read 27.7 and 27.8 fF.

Y switch placed from the wrong shape
------------------------------------
LVS of the first converter layout found Y of each side on its capacitors alone. The script took
the Y exit's height from the centre of the core's labelled met5 shape, which is the whole Y mesh,
so the Y switch stood far below its exit with nothing on its drain. The exit height is now read
from the top_lsb label itself.

References open between the converter's halves
----------------------------------------------
LVS also found vrefp and vrefn each in two pieces. Each core's rails reach the supply lines of
its own margin, and only vdd and vss also crossed the converter in the rows. The four supply
lines now run across the top edge as well, where the bias takes its supplies, so every supply is
one net.

Mode line under an x crossing
-----------------------------
fast_b first left the preamplifier through its met4 line and rose to the strip above the cores
in a hole of the shield, under the xn crossing of the first layout, with 0.25 fF to xn. It now
leaves on met2 from its met3 line along the preamplifier's top edge, under the shield.

X crossings above the switch column
-----------------------------------
The redrawn preamplifier is 7.45 um taller and its inputs lie 5.5 um further from its top edge,
so the top-plate switch columns, which start 1 um above the inputs, moved down with them. The
shorts' crossings, 4 and 7.2 um above the X exits, then lay above the columns' other-X lines, and
layout/sar10.py stopped at its check. The crossings now run below the exits, between them and the
inputs, so every X path keeps its length and the straps read 27.7 fF each as before.

Latch vdd open under the taller preamplifier
--------------------------------------------
With the preamplifier taller, the latch below it moved down by the same 7.45 um and its vdd pin
fell below the cores' vdd rail, where the preamplifier's vdd line to the latch ended. LVS found
the latch's PMOS bodies and sources as a net of their own. The preamplifier's supply lines now
reach down to the lower of the core rail and the latch's pin.

dc_codes and the wake-up count after a reset
--------------------------------------------
Once the logic ran its wake-up count after rst_n rises, dc_codes returned four conversions of
eight at every corner, and the post script failed. The deck still steps its inputs from the
fourth clock cycle, so the first four inputs pass before the first sample, 48 edges after the
release, and the run ends after four valid codes. Those four (302, 701, 509 and 514) were exact at
tt, ss_hot, ss_cold and ff_cold on the extracted converter. Every code testbench (dc_codes,
fast_codes, cm_codes, recovery_codes, convert, power, power_fast and pd_current) now shifts its
input steps, measurement windows and run length by the count, and benches/supplies.spice clocks
the first 44 edges of the count from a 100 MHz burst, so that the count adds 0.44 us to each run
and not 3.2 us (doc/design.rst).

Shield neck between two holes
-----------------------------
When the X crossings were first taken under the preamplifier's fast_b line, the hole round the
outer via stack of xp's crossing left 2.68 um of the slot's met4 plane to the hole round the
stack on xp's own line, and Magic's DRC flagged met4.5a at that hole's corner. On xn's row the
two holes left a 0.03 um sliver. The outer stack now stands where the neck is 3.03 um wide, and
the plane is opened by 0.15 um after its holes are cut, which drops any sliver.

Preamplifier outputs to the latch in the drawn converter
--------------------------------------------------------
The converter's wire list did not include pre_p and pre_n, and comp_noise took the latch as
placed against the preamplifier's output taps. In the drawn converter the two met4 lines from the
output tracks to the latch inputs are about 45 um long and ran 0.6 um apart, so they added
6.5 fF to each output as lumped to ground, most of it their coupling to each other, which the
differential output sees twice. With that load comp_noise read stage_tau 2.88 ns at ss_hot. The
lines now leave from their own output labels 5.8 um apart, the second stage's normal-mode
segments are 22.4 um in place of 24.8 um, and comp_noise and spice/sar10.spice carry the lines'
extracted load with their mutual coupling kept apart (doc/attempts/preamp_headroom.rst).

Top-plate switches leaking at fast devices, 1.62 V and 125 C
------------------------------------------------------------
The whole converter extracted, at ff with 1.62 V, 125 C and low resistors and capacitors, converted
the centre of code 1021 to 1018 when it came seventh after a reset (codes 2, 95, 383, 511, 512,
767, 895 and 1021 in that order). With X of one side near 1.35 V in the first bit trials, the top-
plate and short switch units' pfet_01v8_lvt (five 2/0.35 um fingers each, gate and well at VDD)
were only 0.27 V from conduction and carried 20 to 35 nA each from that plate to VCM and to the
other plate, which shrank the residue by about 3 LSB. At an input common mode of 0.8 V, X rises to
about 1.45 V and code 1021 read 1005. dc_codes did not show it, because its corners pair fast
devices with 1.98 V, and at the ff_hot_low crossing code 1020 came second, while VCM was still low
after the reset, and was one end of the endpoint line.

A longer low-Vt PMOS does not mend it. At equal resistance at ss_cold, lengths of 0.5 to 1.5 um cut
the leakage at 1.45 V by 4 to 22 times only, for 4 to 50 times the gate area, because pfet_01v8_lvt
at 0.9 V and ss_cold is near its threshold with its well at VDD. A high-Vt or standard PMOS leaks
little but passes nothing at 0.9 V and ss_cold (4 and 0.26 Mohm for 10/0.15 um). A wide
nfet_01v8_lvt of l = 0.35 um does pass mid-scale at ss_cold, 65 kohm um with 4 um fingers against
700 kohm um with the tgate unit's 0.67 um fingers of l = 0.15 um. The top-plate and short switches
are now the unit xswitch: nfet_01v8_lvt of five 4/0.35 um fingers and one pfet_01v8_lvt finger of
2/0.75 um, which leaks about 1 nA at 1.45 V. The end_codes row (signoff/converter.toml) converts
all eight codes exactly at 0.8, 0.9 and 1.0 V of common mode.

The unit's gates take about 0.45 pF, so sample_top has a buf_16 in place of a buf_2. Drawing the
longer column of units met four faults in turn. With the column's lines moved inwards, a via stack
of the xn crossing stood 0.64 um from the outer stack (via4.2) and the neck of plane between the xp
holes fell to 1.5 um (met4.5a), so the lines went back to their earlier positions. The X straps
then read 37.1 fF, because the other X and vcm lines ran beside the own X line over the whole
column. The shorts now sit in the column's lower half and each line ends at its last via, which
brought the straps to 27.2 and 26.7 fF. A unit pitch of 7.62 um left the unit's implant 0.025 um
outside its rails and put the column off the grid, so the pitch is 7.64 um. fast_b then had 0.1017
fF to xp, against 0.1 fF, and the figure fell as the column moved away from the preamplifier. The
column now stands 0.7 um further out and the unit's a and b links reach only the lines that they
join (0.0994 fF).

The first CI run with the unit, whose PMOS was a 2/0.75 um finger, read code 1021 for the centre of
code 1020 on the extracted converter at ff_cold (dc_codes 0.84 LSB, within its row). Opening the
units left X_p - X_n off by 0.84 and -0.66 mV for the first two codes after the reset, of opposite
sign for a low and a high input, against -0.15 and 0.25 mV with the tgate units. The NMOS's channel
charge, about 30 fC a unit at ff_cold, reaches the top plates partly through the input switches,
whose resistance differs with the input level. A PMOS of 4/2 um takes out most of it with its own
gate charge: the injection testbench (make injection) reads 0.17 mV at full scale at ff_cold
against 0.43 mV, the converter's last residue for code 1020 is 0.33 mV from the threshold, and
dc_codes is exact again at every corner. Its gate takes about 0.55 pF, so sample_top_b has a buf_16
as well, and the unit's pitch grew to 8.87 um, which left fast_b 0.1000 fF from xp until the column
moved 0.2 um further out (0.0993 fF).
