Drawn blocks
============

Five analog blocks are drawn: the cdac core, the preamplifier, the StrongARM latch, the
transmission-gate switch unit and the bias, and so is the top-plate switch unit that the converter
places. Each GDS is written by a short klayout.db script
(``layout/BLOCK.py``) from kit devices that Magic's own generators draw in batch
(``layout/BLOCK_devices.tcl``, with the procedures shared in ``layout/devices.tcl``). The layer
names and the calls that draw a box, a label or a device's shapes are shared in
``layout/drawing.py``. There is no router and no generator library, and every wire is placed by
the script. ``make gds`` runs both steps,
``make lef`` writes each block's LEF abstract with Magic from its GDS (``layout/lef.tcl``, every
top-cell label a pin and the rest of the metal an obstruction), and ``make layout-plot`` redraws
the pictures below. The schematics in ``spice/`` hold the same devices, and LVS matches the two.

Each block has a configuration of its own (``signoff/BLOCK.toml``) that runs DRC in KLayout and
Magic, LVS in netgen, extraction (capacitance only), the LEF check and one row on that block.
That configuration lists the drawn block alone as a cell, so its testbench takes the extracted
block and every other block from its schematic, through the schematic includes at the top of the
deck. In ``signoff/sar10.toml`` every drawn block and the top-plate switch unit have their
layout keys, so every converter testbench simulates them extracted. The top level (the switch banks, the Y switches
and the logic-to-analog buffers) stays on its schematic, with estimated loads on the top-level
wires. The block schematics never carried estimated wire loads, so the drawings
replaced none.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Extracted wiring
     - Row of its configuration, extracted
   * - cdac
     - 112.8 x 154.5 um
     - 17,454 um2
     - 1,561 fF
     - core_dnl 0.021 to 0.042 LSB (at most 0.1)
   * - preamp
     - 27.6 x 136.7 um
     - 3,772 um2
     - 287 fF
     - comp_offset -8.01 to +6.89 mV at mean plus and minus 3 sigma, 30 samples at tt (within
       10 mV)
   * - strongarm
     - 11.1 x 20.3 um
     - 226 um2
     - 52 fF
     - comp_delay 0.94 ns (ss_cold) and 1.15 ns (ss_hot) at 0.9 mV (at most 30 ns)
   * - tgate
     - 4.9 x 7.2 um
     - 35 um2
     - 11.3 fF
     - sampling_tau 1.17 (ff_cold) to 3.63 ns (ss_cold) at mid-scale (at most 7 ns)
   * - bias
     - 66.8 x 107.0 um
     - 7,145 um2
     - 553 fF
     - bias_startup 1.27 (ff_cold) to 1.94 us (ss_cold) after a supply ramp (at most 10 us)

Sizes are the cells' bounding boxes and areas the ``CELL.area_um2`` figures of ``signoff run``.
Extracted wiring is the ``CELL.wiring_fF`` figure, all capacitance that extraction adds to the
devices' own.

The figures come from ``signoff run`` of each block's configuration on this revision, with the
other blocks on their schematics. The same rows with all four blocks extracted are in the
datasheet. The table below compares each block's figure extracted and on its schematic, from
``signoff sim CONFIG BENCH`` with and without ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted
     - Schematic
   * - comp_offset systematic (preamp.toml, no mismatch)
     - tt, ss_hot, ss_cold, ff_cold
     - 0.09 mV at each
     - 0.03, 0.03, 0.03, -0.03 mV
   * - comp_delay (strongarm.toml)
     - ss_hot, ss_cold
     - 1.27, 0.95 ns
     - 0.65, 0.44 ns
   * - sampling tau_090_ns (tgate.toml)
     - tt, ss_hot, ss_cold, ff_cold
     - 1.74, 2.76, 3.62, 1.16 ns
     - 1.66, 2.56, 3.48, 1.14 ns
   * - bias_startup after a supply ramp (bias.toml)
     - tt, ss_hot, ss_cold, ff_cold
     - 1.51, 1.51, 1.94, 1.27 us
     - 1.42, 1.70, 1.81, 1.21 us
   * - bias_startup after pd falls (bias.toml)
     - tt, ss_hot, ss_cold, ff_cold
     - 81, 78, 77, 74 ns
     - 62, 69, 73, 62 ns

cdac core
---------

.. image:: plots/cdac_layout.png
   :width: 60 %

The drawn core is one side of the split DAC: 31 MSB units, the termination unit, 31 LSB units,
the bridge Cb, 46 grounded dummies and the 22 driver devices (top cell ``cdac``).

Floorplan
~~~~~~~~~

Capacitors sit on a grid of 10 columns and 11 rows at 11.2 x 11.3 um. The core is
112.8 x 154.5 um (0.0175 mm2).

.. list-table::
   :header-rows: 1

   * - Rows (from the top edge)
     - Content
   * - 0
     - dummy ring, X leaves upwards on met5 over it
   * - 1 to 4, columns 1 to 8
     - MSB field: bit 9 on both diagonals, bits 8, 7 and 6 point-symmetric about the centre,
       bit 5 and the termination unit
   * - 5
     - fence of dummies, under which the MSB tracks turn out to the ring columns
   * - 6 to 9, columns 1 to 8
     - LSB group in the same pattern, with Cb in row 6 next to the fence
   * - 10
     - dummy ring, Y leaves on met5 at the right edge of row 9
   * - below the ring
     - bottom-plate bus (met3), then the drivers, the supply rails and the gate pins

Columns 0 and 9 are dummies too. Every unit is an 8 x 8 um cap_mim_m3_1 with its own instance.

Routing and shielding
~~~~~~~~~~~~~~~~~~~~~

Each unit brings its met3 plate down to a met2 track under its own column through a tab outside
the MIM. Tracks run under the plates of other units, which screen them from the top plates.
MSB tracks end under the fence and continue down the ring columns, so no MSB route passes the
LSB group. Over the MSB field, the fence and the ring a met4 shield tied to vss covers every
channel, 0.5 um clear of the X plates. The LSB group has no shield, because its channels hold
LSB routes only and the shield raised Cpy above 80 fF. The shield is kept round Cb, whose top
plate is X, 2 um clear of the Y plates next to it.

X is a met5 mesh: one strap on each MSB row and one on each MSB column, so that every MSB unit is
crossed alike on all four sides. The column strap above Cb runs on over the fence to reach it.
Y has one met5 strap on each LSB column and one along row 9. X and Y metal do not face each
other. The bridge's met3 plate (Y) is taken up to the Y strap through a pad beside Cb's tab.

Bridge
~~~~~~

Magic's extraction gives every MIM about 6.0 fF of top-to-bottom wiring capacitance in
addition to its area capacitance. Cb carries the same amount, so the extracted X-to-Y
capacitance is 6.3 fF, of which only about 0.3 fF lies outside Cb's own cell. The MIM of Cb
therefore takes only what is left of Cpy/31 after that, and its side is set with the
cdac_weights testbench on the extracted core to 8.03 um. A change of 0.01 um moves the 32-code
step by about 0.07 LSB.

Results
~~~~~~~

Figures from the extracted layout (``signoff run -j 2 signoff/cdac.toml``, and
``signoff sim signoff/cdac.toml cdac_weights`` at each corner):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - DRC (KLayout and Magic), LVS
     - clean, match
   * - Cpy (Y to AC ground, reset switch junction of the testbench included)
     - 39.6 fF
   * - Cxy (X to Y outside the MIM of Cb)
     - 6.3 fF
   * - Cpx (X to vss)
     - 200 fF
   * - core_dnl at tt, ss_hot, ss_cold, ff_cold
     - 0.021, 0.041, 0.042, 0.021 LSB (limit 0.1)

Preamplifier
------------

.. image:: plots/preamp_layout.png
   :width: 25 %

The preamplifier is drawn about a vertical axis, with every device and wire of the P side the
mirror image of its partner on the N side. The one exception is a layer change where mid1p and
mid1n cross on their way from the first stage's drains to the second stage's gates. From the
bottom edge it holds:

.. list-table::
   :header-rows: 1

   * - Row (from the bottom edge)
     - Content
   * - tail column
     - the eight 11/1 um tail units, first stage then second, one above the other between two
       dummy units, with the fast-mode gate switches (xpass, xoff) at its foot and a substrate tap
       row on each side
   * - first-stage shorts
     - the two fast-mode PMOS switches of the first stage, mirrored
   * - first-stage load
     - ten res_high_po stripes of 0.69 um in the order dummy, pa, nb, pc, nd, pd, nc, pb, na,
       dummy, so that every segment of one side faces its partner across the axis
   * - first-stage pair
     - cross-quad of two-finger units with 8 um fingers, two units a device, column L with A
       over B, column R with B over A, and a dummy finger at both ends of each stack
   * - second-stage pair
     - the same cross-quad with two-finger units of 1 um fingers that share their drain
   * - second-stage load and shorts
     - ten 0.35 um stripes in the same order, then the two second-stage switches

vdd, vss, vbn, vbnf and fast_b run on met4 lines at fixed distances from the axis. inp and inn
are labelled on met3 at the left and right edges, and outp and outn on their met3 tracks above the
second-stage pair, where a strap from the latch lands. The vdd track of the second stage runs
between the two output tracks, because coupling between outp and outn counts twice in the
second stage's differential time constant.

The first-stage nodes (mid1p, mid1n) carry about 12 fF of wiring and junction each, mostly to
vss, to tail1 and from the large pair's own strips, beside the second pair's gates. In each
load the fast-mode segment at the output is the long one (0.69 x 21 um in the first stage,
0.35 x 28.5 um in the second) and the three normal-mode segments are shorter (14.5 and 22.4 um),
in the schematic and the layout alike. The 1 um drains of the second pair leave room for three
met2 lines a column, so each column's source line and its two output lines are 0.14 um wide,
0.38 um apart, and the mid1 lines land on the outer edge of the gate pads. Where an output line
or a mid1 line ends beside the via of its own load head, the two share one met2 and met3 pad.
The failures page keeps the record of both drawings.

StrongARM latch
---------------

.. image:: plots/strongarm_layout.png
   :width: 30 %

The latch is drawn about a vertical axis, with the right half the mirror image of the left and
every P and N net exchanged. Its devices are one-finger cells without guard rings in rows that
share one ptap row at the bottom and one ntap row at the top. The input pair (two 1 um halves a
device), the NMOS cross-coupled pair and the PMOS cross-coupled pair are each split in two and
placed as a 2 x 2 common-centroid group in the core column beside the axis, with the two 2 um
halves of the clocked tail between the input rows. The inverters and the NOR SR latch sit in the
outer columns, each beside the latch node that drives it.

Each latch node and each diff node runs on a short met2 line beside the core column. The pairs
cross over at the axis, latchp and latchn in the gap between the NMOS and PMOS rows, and the
diff links swap tracks through a met2 jumper, so that each keeps the track next to the same
neighbours on its own side. The inputs drop on met3 from the gates to met2 tracks along the
bottom edge, which faces the preamplifier, the clock rises on met3 up the axis to met4 at the top
edge, and the outputs cross over above the PMOS rows on met3.

The extracted nets of each pair agree within 0.07 fF: latchp and latchn 7.47 fF each, diffp and
diffn 5.47 and 5.40 fF, inp and inn 2.28 and 2.26 fF. The first drawing, with a guard ring round
every device, was 33.2 x 48.4 um with about 30 fF on each latch node, which cost 4.8 uW of supply
power and 9.6 fF on each preamplifier output (doc/failures.rst).

Switch unit
-----------

.. image:: plots/tgate_layout.png
   :width: 20 %

The unit holds the pfet_01v8_lvt (five fingers of 2/0.35 um) in its own n-well with a ring tied
to vwell, above the nfet_01v8_lvt (three fingers of 0.67/0.15 um) in a substrate ring tied to vss.
Both finger counts are odd, so a takes the even strips and b the odd ones on both devices, and the
two ends carry the same diffusion. a runs on met2 down the left side and b between the devices.
The n-well, the well ring's implant and four met1 rails (vwell and en_b at the top, en and vss at
the bottom) run to both side edges, so units placed at the 4.9 um pitch, plain or mirrored, share
them in a bank. A bank of four units and one of four alternately mirrored units are clean in the
kit's KLayout deck and in Magic's full rules (a scratch check, not part of CI).

The extracted unit has 1.74 um2 of PMOS and 0.43 um2 of NMOS junction on each of a and b against
the schematic's 2.9 and 0.58 um2, and 2.06 fF of wiring from a to b. b carries about 0.2 fF less
than a to vss.

Top-plate switch unit
---------------------

.. image:: plots/xswitch_layout.png
   :width: 25 %

The unit (``layout/xswitch.py``, cell ``xswitch``) holds the nfet_01v8_lvt (five fingers of
4/0.35 um) in a substrate ring tied to vss beside the pfet_01v8_lvt (one finger of 4/2 um) in
its own n-well with a ring tied to vwell, so that each finger takes the whole height of the unit.
The NMOS has its gate contacts at the lower end only and the PMOS at the upper end only, so that
four met1 rails run to both side edges without crossing the other device's pads: vss and en at the
bottom, en_b and vwell at the top. a takes the even strips of both devices on a met2 bar and b the
odd ones on a second, so each end has one outer NMOS strip and 3.48 um2 of NMOS junction, as the
schematic gives. a leaves on a met2 link at the left edge and b at the right edge, each only as
far as the lines of the converter's column that it joins. Units abut at a pitch of 8.87 um, which
leaves 0.2 um from each n-well to the next substrate ring. The unit is 8.87 x 6.12 um.

The unit has no configuration of its own and no locked row. It is placed eight times by the
converter, whose configuration (signoff/converter.toml) runs DRC and LVS on it as part of the
flat converter, and signoff/sar10.toml lists it as a cell with its layout, so every converter
testbench simulates it extracted. The extraction carries 3.10 fF from a to b, and a and b
5.42 and 5.63 fF of wiring in all, so two of the four shorts are turned round, and xp and xn
see the same load.

Bias
----

.. image:: plots/bias_layout.png
   :width: 35 %

The bias is 66.8 x 107.0 um (0.0071 mm2, against about 0.006 mm2 in the plan). The transistors
sit in a band along the bottom edge, the two resistor arrays above them and the vcm decoupling
over the upper two thirds, so that vbn, vcm and pd leave the bottom edge towards the
preamplifier.

.. list-table::
   :header-rows: 1

   * - Rows (from the bottom edge)
     - Content
   * - 0 to 22.3 um, left
     - substrate tap row; the core row (dummy, k, k, diode, k, k, dummy, 4/2 um units at 3 um
       pitch); the vbn diode (three 1/1 um gates on one diffusion) and the start-up and
       power-down NMOS beside it; six met3 tracks (pg, vbn, nb, pd_b, pd, st); the PMOS mirror row
       (dummy, vbn, nb, pg, vbn, pg, nb, vbn, dummy, 2/2 um units at 3 um pitch) with the two
       power-down PMOS; the n-well tap row; the four 0.42/20 um pull-ups stacked above it
   * - 0 to 22.3 um, right
     - one MIM unit
   * - 23.1 to 34.4 um
     - the core resistor, four 1.41 x 35 um res_high_po stripes in series between two dummy
       stripes, joined at alternate ends
   * - 34.7 to 43.4 um
     - the vcm divider, ten 0.35 x 62 um stripes in the order dummy, p1, n1, p2, n2, n3, p3, n4,
       p4, dummy
   * - 44.6 to 107.0 um
     - nine MIM units in three columns; their bottom plates are one met3 sheet on vss and their
       top plates are joined on met4 to the vcm line

Every unit of the core row and the mirror row is its own device. The diode unit sits between
two k units on each side, so the core's 1 : 4 ratio has a common centroid in the row. In the
mirror row the nb, pg and vbn units sit at positions 2 and 6, 3 and 5, and 1, 4 and 7 of the
units 0 to 8, so each group's centroid is the row's centre. Each array keeps a dummy unit or
stripe at both ends, tied to its supply. The divider's p segments take positions 1, 3, 6 and 8
and its n segments 2, 4, 5 and 7, so both halves share their centroid and a linear gradient
across the array leaves vcm at the references' midpoint. Segments of each half are joined at
alternate ends by short met2 lines at the stripe heads, which puts vrefp, vrefn and vcm at the
left ends.

The schematic lists the core resistor as its four 35 um segments. Their six extra head
resistances lower the vbn leg at tt from 2.83 to 2.75 uA and the supply current from 6.69 to
6.51 uA on the schematic (``signoff sim signoff/sar10.toml bias_startup --corner tt`` before and
after), which was kept. The vbn diode is drawn as three single gates, and the schematic lists
it the same way, because the kit's models give a three-finger device 5 to 7 % more current than
three single gates at the same gate voltage at ss_hot and ss_cold and 6 % less at ff_cold
(alike at tt).

Inside the transistor band every horizontal run is a met3 track and every vertical run a met2
riser from a device contact, so no two nets cross on one layer. The k sources reach the core
resistor on a met4 line along the left edge. The MIM units cannot cover the circuit, because the
kit's rules allow no poly, li, met1, diffusion or well edge under a MIM plate, which sets the
area.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Position (from the lower left corner)
   * - vbn
     - bottom
     - met4, 0.4 um line
     - x = 28.5 um
   * - pd
     - bottom
     - met4, 0.4 um line
     - x = 32.5 um
   * - vcm
     - bottom
     - met4, 0.4 um line
     - x = 35.5 um
   * - vdd
     - left
     - met3, 0.4 um line
     - y = 0.5 to 22.3 um
   * - vrefp
     - left
     - met2
     - y = 36.13 um
   * - vrefn
     - left
     - met2
     - y = 36.96 um
   * - vss
     - right
     - met3, 0.5 um line into the plate sheet
     - y = 12.0 to 54.8 um

The cell's centre line is 33.4 um from its left edge. Extracted in ``signoff run -j 2
signoff/bias.toml`` (the preamplifier on its schematic as the tail load), the bias settles
1.27 (ff_cold) to 1.94 us (ss_cold) after a 1 us supply ramp and 74 to 81 ns after pd falls,
with the start-up branch below 0.02 nA at the end. It draws 4.46 (ss_cold) to 6.88 uA (ff_cold)
from vdd, 6.51 uA at tt, of which 1.88 to 2.88 uA runs in the vbn leg, and 0.05 to 2.9 nA in
power-down. The schematic figures above come from ``signoff sim signoff/bias.toml bias_startup
--schematic``.

Converter
---------

.. image:: plots/sar10_layout.png
   :width: 80 %

The whole converter, the subcircuit sar10 of ``spice/sar10.spice`` without its logic, is drawn as
one macro by ``layout/sar10.py`` (top cell ``sar10``). The script places the drawn blocks' GDS
and the kit's sky130_fd_sc_hd cells and wires them on fixed tracks. It reads each block's size
and pin positions from the labels of its GDS when it runs, and the buffers and inverters from
the schematic, so it follows the blocks when they change. The two Y switches are kit devices
from Magic's generators (``layout/sar10_devices.tcl``). ``make gds`` writes
``build/gds/sar10.gds``, and ``make lef`` its abstract.

Floorplan
~~~~~~~~~

The macro is 343.5 x 301.5 um (103,577 um2). Everything is mirrored about a vertical axis, the
P side on the left.

.. list-table::
   :header-rows: 1

   * - Place
     - Content
   * - either side of the axis
     - the two cdac cores, the P core mirrored, so that both Y exits face outwards and both MSB
       fields face the axis
   * - axis, top level with the cores' top edges
     - the preamplifier, turned upside down so that vbn and its mode pins face the bias and its
       outputs lie about 44 um above its bottom edge
   * - axis, below the preamplifier
     - the latch turned round, its inputs facing the preamplifier's outputs (two met4 lines 5.8 um
       apart that close in to the latch inputs only in the gap above it) and its clock and output
       facing the buffer row
   * - slots between the preamplifier and the cores
     - the top-plate switch units, a column of four xswitch units a side turned so that their
       rails run up the slot: two shorts next to the preamplifier's inputs and two units to vcm
       above them, the shorts of one side turned round against the other's
   * - under each core
     - the ten input switch units of that side in a row, bit 9 next to the axis and the
       termination unit outermost; vinp and vinn enter on met3 at the side edges
   * - outside each core's outer edge
     - the Y switch under the Y exit, with 20 x 30 um kept free above the exit for the trim bank,
       then the sampling and mode lines and four supply lines (vss, vdd, vrefp, vrefn) on met4
   * - strip above the cores, under a vss met4 plane
     - st, stb and vdd to the switch columns, vcm across the axis, vbn, pd, fast_a and fast_b
   * - axis, above the strip
     - the bias; vbn, pd and vcm leave its bottom edge and run down the axis on met3, vbn between
       two vss guard lines
   * - bottom edge
     - one row of kit cells with taps and fill: each driver-gate buffer under its core pin, the
       sampling, latch-clock and comparator buffers on the axis, the top-plate and mode buffers
       at the ends
   * - pins
     - the logic's lines on met2 at the bottom edge on the 0.46 um routing pitch, vinp and vinn on
       the side edges, the four supplies on both side edges (met4) and along the top edge (met3)

Routing and matching
~~~~~~~~~~~~~~~~~~~~

X leaves each core along the MSB row strap nearest the preamplifier's input, over the core's
grounded dummy column, and drops at the slot onto the own-X line of the switch column, a met3
line that ends in the preamplifier's input track. The shorts reach the other side's X over the
preamplifier on met5, between the exits and the inputs, xp 4 um below the exits and xn 3.2 um
lower. The met4 plane over the strip runs down each slot over the column, its lines and the X
drops, and meets the cores' own shields at their top edges. Every X path of one side is the
mirror image of the other's except the two crossings.

The preamplifier's fast_b line runs its whole length on met4 beside its P edge, outside its vdd,
vss, vbn and vbnf lines, so every met5 crossing would pass over it. Each crossing therefore
drops to met2 1.8 um outside fast_b and rises again 1.05 um inside vbnf, and a vss met3 plate,
2.9 um wide, lies between the met2 run and the five lines. The plate is tied to the
preamplifier's vss line and to a strip of the slot's plane that reaches up to the preamplifier
between the outer stack and fast_b. Both crossings pass under on the P side, so each X carries
one such run and the two straps stay within 0.4 fF. The attempts are recorded in
``doc/attempts/converter_gate_to_x.rst``.

Each driver-gate line rises from its buffer on met2, crosses the input switch row on met4 and
enters the core's gate pin at its bottom edge on met2, so no gate line rises past the cores. The
bottom-plate nets of bits 9, 8 and 7 reach the core's bus from the axis side, and those of bits 6,
5 and the termination unit from the outer side, each on a met2 riser beside the core. The
comparator output runs down the axis on met2 and the latch clock up it on met4, between the
cores' bottom regions, far from X.

Figures
~~~~~~~

Figures from the extracted converter (``signoff extract signoff/converter.toml sar10``) and the
blocks' own extractions, through ``scripts/converter_wiring.py`` (``make converter-wiring``),
which counts as top-level wiring what the converter's extraction carries on a net beyond the
blocks' own extractions on the pins that the net joins.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Extracted
     - Budget
   * - X top-level wiring, xp and xn
     - 28.9 and 28.5 fF
     - at most 30 fF each
   * - difference between the two
     - 0.45 fF
     - at most 2 fF
   * - largest capacitance from a gate or logic line that switches during a conversion to X
     - none extracted (0 fF)
     - at most 0.1 fF
   * - the top-plate switches' own gates st and stb to X
     - 4.90 and 3.70 fF, of which 4.44 and 2.96 fF inside the units
     - none; they are static during the bit cycles
   * - largest static mode line to X (fast_b)
     - 0.099 fF to xp, of which 0.069 fF inside the preamplifier (fast_b over its inp track), and
       0.022 fF to xn
     - at most 0.1 fF, as for any gate or logic line
   * - all wiring on X, the core's included
     - 470.1 and 469.7 fF
     -
   * - preamplifier outputs to the latch, pre_p and pre_n
     - 3.1 and 3.0 fF to other nets, 0.95 fF between the two
     - none; comp_noise carries it in stage_tau
   * - area
     - 103,577 um2 (343.5 x 301.5 um)
     - about 0.05 mm2

The area is twice the plan's. The bias is 66.8 x 107 um and stands above the cores on the axis,
so the strip beside it is empty, and each outer margin holds 36 um for the Y switch, the trim
bank's place and the supply lines. A lower and wider bias along the top edge would save most of
the difference.

The top-level wire loads at the end of ``spice/sar10.spice`` are the same run's figures for each
net, lumped to vss, so ``signoff/sar10.toml`` simulates the drawn wiring with its top level on
the schematic. With them, ``signoff sim signoff/sar10.toml dc_codes --corner ss_cold`` converts
all eight inputs exactly.

In the ``.ci/run`` of commit 0500509, ``signoff run signoff/converter.toml -j 2`` passed DRC in
KLayout and Magic (31 s), LVS (10 s), extraction (9 s), the LEF check (2 s) and dc_codes on the
extracted converter, exact at tt, ss_hot, ss_cold and ff_cold (544 s, two corners at a time,
beside signoff/sar10.toml's run on the other cores), and read SIGNOFF PASS.

Abstracts
---------

Each drawn block has a LEF abstract, ``build/lef/BLOCK.lef``, written by Magic from the GDS: the
cell's size and origin, each labelled port as a pin on its own net's metal, and the rest of the
metal as obstructions (``lef write -hide``). The LEF check of each configuration holds it against
the layout. The abstracts are generated, not committed.

Planted layout faults
---------------------

Planted faults that patch a layout script rebuild the GDS in a copy of the project. The first
two must fail LVS. The two bias faults change the schematic and the drawing alike, so LVS
passes and the converter's bias_startup row, which simulates the extracted bias, must fail:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - cdac_bit8_unit_on_bit7
     - one unit of bit 8 wired to bit 7
     - LVS, signoff/cdac.toml
   * - preamp_input_finger_swapped
     - the right-hand column of the first-stage cross-quad with its drains on each other's line,
       so that a unit under inp drives mid1p
     - LVS, signoff/preamp.toml
   * - bias_startup_open
     - the start-up device's drain left open, in the schematic and the drawing alike
     - bias_startup, signoff/sar10.toml
   * - bias_startup_after_pd
     - the start-up sense device's gate on pg in place of nb, in both alike
     - bias_startup, signoff/sar10.toml

The bridge fault, cdac_bridge_side_transposed, types the bridge's side as 8.30 um in place of
8.03 um in spice/cdac.spice and layout/cdac_devices.tcl alike, so LVS still matches.
signoff/sar10.toml rebuilds the core in the copy (``make build/gds/cdac.gds``), and the model's
dnl row must fail. A faults-only ``signoff run`` of the model bench with this fault read a DNL of
2.17 to 2.18 LSB at the four corners, against 0.18 to 0.20 LSB on the clean copy, and
``signoff sim signoff/sar10.toml model --corner tt`` on a patched copy also read 31 missing codes
and an SNDR of 53.6 dB.
