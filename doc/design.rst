Design of sar10
===============

sar10 samples a differential input on the MSB half of a split capacitive DAC and resolves ten
bits in ten clock cycles with a two-stage preamplifier and a StrongARM latch. The logic runs from
the 14 MHz clock and needs 14 cycles a conversion, so one conversion takes 1 us.

Conversion
----------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Clock edge
     - Action
   * - rise, cycle 0
     - data[9:0] and valid are updated. MSB drivers turn off, LSB drivers return to their zero
       state, top-plate and Y switches close.
   * - fall, cycle 0
     - Input switches close. The MSB bottom plates and the termination unit track the input.
   * - rise, cycle 3
     - Top-plate and Y switches open. This is the sampling instant.
   * - fall, cycle 3
     - Input switches open. The input may change from here on.
   * - rise, cycle 4
     - MSB drivers are enabled with the trial code 1000000000, and the termination unit is driven
       to its zero state.
   * - fall, cycles 4 to 13
     - The latch fires (latch_clk is high for the low half of the cycle).
   * - rise, cycles 5 to 13 and the next cycle 0
     - The logic keeps the trial bit if comp is low, clears it if comp is high, and sets the next
       trial bit.

The P-side bottom plate of bit k sits at VREFN + D(k)(VREFP - VREFN) and the N side at the
complement. comp is high when X_p is above X_n, which means that the DAC code is too high.

Split DAC
---------

Each side has an MSB sub-array (16, 8, 4, 2 and 1 units for bits 9 to 5, plus the termination
unit) and an LSB sub-array (16, 8, 4, 2 and 1 units for bits 4 to 0), joined by the bridge Cb
between X and Y. The unit is an 8 x 8 um cap_mim_m3_1 (133 fF at the nominal corner, 151.6 fF
at the high and 115.5 fF at the low cap corner), every one its own instance. The combined device
models give it a mismatch sigma of 0.058 %, which sets the unit through the dnl rows (doc/model.rst).
Only the MSB sub-array and the termination unit sample the input, 32 units a side. The LSB
plates are always driven and Y is reset to the LSB zero state, so Y stays between the references.

The LSB weights are exact for Cb = C(1 + Cpy/31C). Cb's top plate (capm) is on X and its met3
plate on Y, so that the sideways coupling of that plate to the neighbouring bottom plates lands
on Y, where it counts 32 times less. The extracted core has 39.6 fF on Y (the reset switch's
junction included) and 6.3 fF from X to Y, nearly all of it the fringe between Cb's own plates
that Magic extracts beside every MIM. The units carry the same fringe, so the MIM of Cb is drawn
at 8.03 x 8.03 um, which the cdac_weights testbench on the extracted core confirms at every
corner (core_dnl 0.021 to 0.042 LSB against 0.1 LSB).

MSB and termination plates are driven by split-gate inverters between VREFP and VREFN
(nfet_01v8 0.5 um and pfet_01v8 1 um wide per unit, L = 0.15 um) so that both devices can be off
while the input switch holds the plate. The LSB plates use plain inverters of half that strength,
because a settling error on Y reaches X divided by 32. The n-wells of the drivers are at VDD.

Switches
--------

The input switches are tgate units of nfet_01v8_lvt 2/0.15 um and pfet_01v8_lvt 10/0.35 um. A
width ratio of 5 keeps the on-resistance flat from 0.45 to 1.35 V. The input of each side has ten
units (four on bit 9, two on bit 8, one each on bits 7, 6, 5 and the termination unit), with their
n-wells at VREFP to keep the body effect small. The Y switches work at a reference and use
standard devices (nfet_01v8 2/0.15 um to VREFN, pfet_01v8 4/0.15 um to VREFP).

Each top plate reaches VCM through two xswitch units and the two top plates are shorted by four.
These switches pass VCM only while closed, but they must hold a floating top plate that moves
from about 0.42 to 1.45 V during the bit trials, down to 1.62 V of supply and up to 125 C. A
low-Vt PMOS with its gate and well at VDD is then only 0.17 to 0.27 V from conduction, so the
xswitch unit conducts through nfet_01v8_lvt of five 4/0.35 um fingers (3.2 kohm at 0.9 V and
ss_cold) and has one pfet_01v8_lvt finger of 4/2 um, which leaks 0.13 nA at ff, 125 C and
X = 1.45 V. The NMOS's channel charge reaches the top plates partly through the input switches,
whose resistance differs between a high and a low input, so opening the units leaves X_p - X_n
off by an amount that follows the input. The PMOS's gate charge takes most of it out: the
injection testbench (``make injection``, drawn blocks extracted) reads 0.17 mV at full scale at
ff_cold and at most 0.08 mV at the other corners, against 0.43 mV at ff_cold with a 2/0.75 um
PMOS. The tgate unit's PMOS, at 10/0.35 um, would leak 0.3 uA at 1.45 V. The PMOS well is at VDD, because X can rise
past VREFP when the input common mode is low, and a well at VREFP would then forward-bias a
junction on X. The end_codes testbench converts codes near both ends after seven conversions at
ff, 1.62 V and 125 C on the extracted converter at input common modes of 0.8, 0.9 and 1.0 V.

The table gives the figures of ``signoff sim signoff/sar10.toml`` at the four corners, drawn
blocks extracted, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Switch
     - Budget
     - Figure
   * - input gate, time constant at mid-scale, half the short included
     - 7 ns
     - 4.17 ns at ss_cold (sampling)
   * - input gate, spread 2 tau(0.9 V) - tau(0.45 V) - tau(1.35 V)
     - 5 ns at ss, 3 ns at tt
     - 1.97 ns at ss_cold, 0.34 ns at tt (sampling)
   * - top plates to VCM, two units a side, time constant of X's common mode after a 0.1 V step
       of the input common mode
     - settled in the track phase
     - 13.0 ns at ss_cold and 3.6 ns at ss_hot (x_common_tau_ns of sampling), so about seven
       time constants in the 89 ns that the input switches track at 28 MHz and 14 at 14 MHz
   * - Y reset
     - settled in the track phase
     - 0.76 kohm (P) and 1.6 kohm (N) at ss_cold against about 4.9 pF, 13 time constants in
       the 107 ns track phase at 28 MHz (schematic, DC run)
   * - DAC drivers, X within 0.25 LSB of the driver-gate edge
     - 20 ns (14 ns at 28 MHz)
     - 2.7 to 5.7 ns over the four corners (dac_settling)

Floorplan
---------

The drawn core (doc/layout.rst) is 112.8 x 154.5 um, 0.0175 mm2 a side. X leaves on the
edge that faces the preamplifier. Below it lie the MSB field with bit 9 on both diagonals, a
fence of grounded dummies, the LSB group with Cb next to the fence, and along the far edge the
bottom-plate bus and the drivers. A dummy ring closes the field. Bottom-plate tracks run on met2
under the plates of other units, and over the MSB field, the fence and the ring a met4 shield
tied to vss covers every channel. X is a met5 mesh over the MSB units, and Y has met5 straps
over the LSB units and leaves at the side of the LSB group. X and Y metal never face each other.

The LSB group has no shield, because its channels carry LSB routes only, whose coupling to Y
reaches X divided by 32, and a shield there raised Cpy above 80 fF.

The preamplifier (27.6 x 136.7 um), the latch (11.1 x 20.3 um), the input switch unit
(4.9 x 7.2 um) and the top-plate switch unit (8.87 x 6.12 um) are drawn too (doc/layout.rst). The
preamplifier and the latch are each mirrored about a vertical axis, with their input pairs as
cross-quads. The switch units abut in banks at a pitch of 4.9 and 8.87 um. The bias and the whole converter
are drawn as well, the converter as one macro
that places every block (doc/layout.rst). In the converter the latch sits below the
preamplifier, and its inputs are reached by two met4 lines of about 45 um from the output tracks,
5.8 um apart. They add about 3 fF to each output and 0.95 fF between them, which the
differential output sees twice, so comp_noise and spice/sar10.spice carry that load and stage_tau
holds with 0.03 ns to spare at ss_hot.

Input common mode
-----------------

The converter accepts an input common mode of 0.8 to 1.0 V. X samples VCM and then moves by the
difference between the bottom plates' trial levels and the input, so at 0.8 V and a code near
full scale X rises past VREFP, and at 1.0 V it falls towards ground. The cm_codes testbench
converts codes 4, 1019, 161 and 862 at both common modes and judges all eight against one
endpoint line through the lowest and highest input at 0.8 V, so a shift between the common modes
counts as error.

.. list-table::
   :header-rows: 1
   :widths: 16 20 32 32

   * - Corner
     - Largest error
     - Highest X
     - Lowest X
   * - tt
     - 0 LSB
     - 1.429 V
     - 0.341 V
   * - ss_hot
     - 0 LSB
     - 1.421 V
     - 0.420 V
   * - ss_cold
     - 0 LSB
     - 1.423 V
     - 0.344 V
   * - ff_cold
     - 0 LSB
     - 1.432 V
     - 0.278 V

The figures are from ``signoff sim`` with the extracted core. X rises at most 32 mV above VREFP
there (64 mV on the schematic, whose top plate has less parasitic capacitance), and a run at
ss_hot on the schematic with the wells of the top-plate and short switches at VREFP also
converted exactly. The wells are at VDD all the same, so that no junction on X is forward-biased.

Comparator and bias
-------------------

The preamplifier has two resistively loaded stages with NMOS input pairs, 32/0.5 um in the first
stage and 4/0.5 um (four 1 um fingers) in the second. Each tail is four nfet_01v8 units of
11/1 um (eleven fingers), mirrored from vbn at about 10 uA each. Each load is a string of four
res_high_po segments. The segment at the output is the fast mode's whole load, 0.69 x 21 um
(10.5 kohm) in the first stage and 0.35 x 28.5 um (29.5 kohm) in the second. The three segments
that the normal mode adds are shorter, 0.69 x 14.5 um and 0.35 x 22.4 um, so that each stage's
normal-mode time constant and its fast-mode gain are set apart. The second stage takes most of
the drop. The first stage takes enough that the second pair keeps its headroom at fast devices,
1.62 V and 125 C, where the bias runs about 50 % above its typical current and the second pair's
gate-source voltage is lowest. There the second pair has 0.21 V from drain to source in the
normal mode (an operating point from a copy of comp_noise that prints it, drawn blocks
extracted), and preamp_gain_hot_low holds the gain.
The second pair is small because its gate and Miller capacitance load the first stage's output,
which also carries about 12 fF of drawn wiring. The StrongARM latch has a 2/0.15 um input
pair, small because it loads the second stage's 110 kohm output, and drives one equal inverter
from each of its nodes. The inverters set a NOR SR latch that holds the decision while latch_clk
is low.

The bias is a beta multiplier (K = 4) on a res_high_po_1p41 resistor of 140 um with low-Vt PMOS
mirrors of 1 uA units. Each core branch carries about 1.9 uA, and three mirror units feed a
diode-connected nfet_01v8 of three 1 um fingers at 2.8 uA, whose gate is vbn. A tail unit of
eleven fingers copies it up to about 10 uA. A weak pull-up and a sense device form the start-up
branch, which carries only leakage once the core runs. VCM comes from 500 kohm of
res_high_po_0p35 between the references, decoupled by 8 pF of MIM. The bias draws 6.7 uA from
vdd at tt (supply_ua of bias_startup).

Modes
-----

Two static pins select the mode. They change only while the converter is in power-down or in
reset.

.. list-table::
   :header-rows: 1

   * - pd
     - fast
     - Mode
     - Clock
     - Preamplifier
   * - 0
     - 0
     - normal, 1 MS/s
     - 14 MHz
     - one tail unit a stage (20.3 uA), four load segments
   * - 0
     - 1
     - fast, 2 MS/s
     - 28 MHz
     - four tail units a stage (80.1 uA), one load segment
   * - 1
     - x
     - power-down
     - may stop
     - off

A resistively loaded stage has a gain of (gm/Id) Id R, which the drop across the load sets, while
its time constant R C grows as the current falls. The normal mode therefore runs one tail unit a
stage on four load segments in series, and the fast mode switches in the other three units and
shorts the three outer segments with a pfet_01v8 4/0.15 um at their supply end (about 1 kohm at
ss). The normal-mode segments are shorter than the fast-mode one in both stages, so each
normal-mode load is below four times the fast-mode load, about 0.82 of it in the first stage and
0.90 in the second by their lengths, and so is its drop. The preamplifier draws 20.3 uA in the
normal mode and 80.1 uA in the fast mode at tt, and 12.6 to 22.7 uA and 49.7 to 89.3 uA over the
corners (preamp_ua and preamp_fast_ua of comp_noise, drawn blocks extracted). The three fast-mode
units take their gates from vbn through an nfet_01v8_lvt pass device on fast, and a pull-down
on fast_b holds them off in the normal mode. fast reaches the preamplifier through a buf_1 and
fast_b from an inv_1 in spice/sar10.spice.

The worst bit cycle asks a stage to recover from one side's limit to a fraction of an LSB the
other way, about seven time constants, in the 27 ns that the logic's 3 ns and the DAC's 6 ns
leave of a 14 MHz half cycle. A normal-mode stage may therefore have a time constant of at most
2.6 ns. The segments' own capacitance (about 0.106 fF/um2 of res_high_po) and the load switch's
drain count, so each stage's time constant is measured from its own nodes in an .ac run of the
comp_noise testbench. The recovery_codes testbench converts the cases that need the recovery.

In power-down the bias turns off. The mirror gate is pulled to vdd, vbn and the core's NMOS gate
to vss, and a series NMOS on pd_b breaks the start-up branch. The start-up node stays high, so
the start-up fires as soon as pd falls and the bias restarts in 60 to 73 ns (bias_startup). With
vbn at vss the preamplifier's tails carry no current, and the logic holds latch_clk low, so the
StrongARM stays precharged. The VCM divider runs from the references and stays on, so VCM is
valid at wake-up.

The logic holds its reset state while pd is high or rst_n is low: the drivers at their zero
state, the input and top-plate switches closed so that the array keeps tracking, and latch_clk
low. Either pin sets the hold without a clock, and a conversion in progress is abandoned. valid stays low and data[9:0] is
cleared, so the read-out must take the last code before it raises pd. The release goes through a
two-stage synchroniser, and a counter then delays the first sample to the 48th rising clock edge
after pd falls. The first valid code follows on the 59th edge, 4.2 us after pd falls at 14 MHz
and 2.1 us at 28 MHz. At 28 MHz the 48 edges are 1.7 us, well past the restart of the bias.
A reset is a power-down of the logic alone: the release of rst_n runs the same count, because
after a supply ramp the bias takes up to 1.8 us to settle and a reset released 0.1 us after the
ramp would otherwise start converting before it (the first code read 1008 for an input at 862 at
ss_cold). rst_n during a count starts it again.

Logic
-----

rtl/sar_logic.sv holds a 4-bit cycle counter, the 10-bit code register, output registers, the
power-down synchroniser and the 6-bit wake-up counter. Every output that reaches the analog
blocks comes straight from a register, except latch_clk, which is one gate after clk. The
synthesised netlist has 181 sky130_fd_sc_hd cells. Each logic
output reaches the analog blocks through a sky130_fd_sc_hd buffer, and comp enters the logic
through one. The code testbenches run the logic in d_cosim (Verilator), and the power testbench
runs the synthesised kit cells as transistors.

The logic flow run must hold two port rules. Driver gates must be valid within 3 ns of the rising
edge. comp arrives up to 30 ns after latch_clk, which is launched by the falling edge, and is
captured at the next rising edge, buffer delays included.

Logic testbenches
~~~~~~~~~~~~~~~~~

Two Icarus Verilog testbenches check rtl/sar_logic.sv at 14 and 28 MHz. scripts/logic_sim.sh compiles
and runs either of them, and it is the command of the logic_bench and logic_reset benches in
signoff/sar10.toml (``make logic-bench`` and ``make logic-reset`` run them outside signoff). The
script exits non-zero when iverilog or vvp is missing, the compile fails or the simulation prints
no figure.

The logic testbench (tb/sar_logic_bench.sv) closes the loop through a comparator that works from
the converter model's bit weights. model/logic_weights.py builds one side's split array with
``SplitArray.from_capacitances`` from the extracted core's figures at tt, taken from
``signoff sim signoff/sar10.toml model --corner tt``: a unit of 132.8 fF MIM plus 6.04 fF (its
charge into X), Cpy 39.6 fF, Cxy 6.33 fF and a bridge MIM of 8.03 x 8.03 um. It writes the
weights, the inputs and their expected codes into an include in the run folder. The expected
code of an input is the one whose two thresholds bracket it. Because one unit value serves both
sub-arrays, the 32-code step of these weights is +0.004 LSB, against -0.021 LSB from the core's
own charges, which does not matter to a test of the logic.

At each rising edge of latch_clk the testbench decodes every plate of both sides from its driver
gates, takes the trial code from the plates, and drives comp high 20 ns later if the mean of the
two sides' DAC levels is above the input held at the falling edge of sample_top. The 52 inputs
are converted back to back, each applied 5 ns after the input switches of the previous
conversion open:

* the ideal centres of the eight dc_codes codes and of codes 0 and 1023,
* 1024.5 and 1100 LSB above full scale, -0.5 and -60 LSB below zero,
* 0.002 LSB either side of the thresholds of codes 1, 31, 32, 512, 513, 992 and 1023,
* 24 uniform random inputs from -4 to 1028 LSB (seed 1).

Every result is compared with its expected code when valid is high. 1 ns after each clock edge
the outputs are compared with the conversion sequence: valid high in cycle 0 alone, data
unchanged outside that edge, sample_top and sample_bottom with their complements in their
cycles, latch_clk high only in the low half of cycles 4 to 13 and pulsed exactly ten times a
conversion, MSB and termination plates floating while tracking and driven during the
conversion, the termination unit and the LSB plates at their zero state, no plate shorted or
unknown, and each N-side plate at the complement of its P-side plate. A separate monitor
flags any MSB or termination driver that is on (pg low or ng high) while sample_bottom is
asserted.

After the inputs at 14 MHz the testbench raises pd in cycles 8, 13, 3, 0 and 6, in both halves
of the clock and once for 20 ns only. It raises pd again during a wake-up count, stops the clock
in power-down and releases pd before the clock restarts, and asserts rst_n during a count. It
then changes to 28 MHz in power-down, converts every input again, raises pd three more times
and asserts rst_n in mid-conversion. While pd is high, and while a count runs, every output must show the reset state, valid
must stay low and data must not change except to its cleared value. The first sample must come
on the 48th rising edge after pd falls or rst_n rises and the first valid on the 59th, within
5 us at 14 MHz. The testbench starts with the release of rst_n, so the count after a reset is
checked from the first conversion on. Its comparator decides the wrong way for 1.2 us after
each release, so a conversion started before the bias could have started reads a wrong code. The testbench prints a line for each of the
first 40 failures and ``failures = N``.

The reset testbench (tb/sar_logic_reset.sv) starts with clk, rst_n, comp and pd unknown and
asserts rst_n while clk and comp are still unknown. The clock then starts under reset, reset is
released and the count runs, reset is asserted again in mid-conversion with clk unknown for two
cycles, and released again.
It then covers power-down in mid-conversion, the clock unknown and then stopped under pd, pd
released with the clock stopped, the wake-up count, a short pd, and pd together with rst_n. comp
is driven from a fixed pseudo-random sequence and is unknown except from 20 ns after each
latch_clk edge to 1 ns after the next rising edge, so any use of comp outside its decision shows
as X. Every 5 ns from the first assertion to the end, all 50 output bits are checked, and the
number of bits found X or Z, summed over the checks, is printed as ``unknown_outputs = N``.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Run
     - Figure
     - Limit
   * - ``signoff sim signoff/sar10.toml logic_bench``
     - failures = 0 (130 conversions, 12 abandoned, 16 wake-ups)
     - 0
   * - ``signoff sim signoff/sar10.toml logic_reset``
     - unknown_outputs = 0 (5,734 checks)
     - 0
   * - logic_bench on a copy patched with tests/faults/logic_result_before_decision.patch
     - failures = 75
     - more than 0
   * - logic_bench on a copy patched with tests/faults/logic_skip_wake_count.patch
     - failures = 7,657
     - more than 0

All rows come from RTL simulation in Icarus Verilog 13. The first planted fault stores the code
register in place of the decided code, so bit 0 of a result reads one where the expected code is
even. The second clears the wake-up flag as soon as the synchroniser releases, without the
count, so the first sample comes on the sixth edge after pd falls.

Simulation notes
----------------
Every MOSFET of the project's own blocks carries junction areas. The kit's standard-cell netlists
carry none, so their drain junctions are missing from the buffers and the logic. The converter
testbenches simulate the extracted cdac (capacitance only), which serves both sides. Wire loads
at the top level (X, the bottom plates outside the core, the references, VCM and the switch
phases) are estimates and are marked so in spice/sar10.spice.

Every code testbench starts with rst_n low and releases it after 1.2 clock periods, so each run
begins with the 48-edge wake-up count. In benches/supplies.spice the first 44 of those edges
come from a burst at 100 MHz, and the conversion clock takes over four edges before the first
sample. The count then takes 0.44 us of each run in place of 3.2 us at 14 MHz, which keeps the
longest runs (power and power_fast) within the CI time. While the count runs the converter only
tracks, and the bias is at its operating point from the start. The count at the conversion
clock, and after a supply ramp, is covered by pd_wake and the logic testbench. pd_current has
the same burst ahead of a clock that stops.
