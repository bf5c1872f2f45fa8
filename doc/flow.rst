Logic flow
==========

rtl/sar_logic.sv is placed and routed on sky130hd by the stock OpenROAD-flow-scripts Makefile at
``$FLOW_HOME``. flow/config.mk is the design configuration and flow/constraint.sdc the
constraints. flow/run.sh runs the flow through detailed routing, with ``WORK_HOME`` in the run
folder (``$SIGNOFF_DIR``, or build/flow outside signoff) and two threads. It then opens four
OpenROAD sessions (flow/slack.tcl), one for each corner at 14 MHz and at 28 MHz. Each reads the
routed database with that corner's Liberty alone, extracts the parasitics of the routed layout
with the platform's OpenRCX rules and reads the constraints with the clock tree built.
scripts/flow_figures.py takes the worst of the four sessions and the violations left by the
detailed router, and prints the figures of the logic_flow testbench. ``make flow`` runs the same
script outside signoff.

The script exits non-zero when a flow step fails, when a timing session fails, and when a slack,
a transition count, the router's violation count or its DRC report is missing or cannot be read.
The router's final count and the DRC report must agree.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the RTL is SystemVerilog, read by the read_slang built into yosys
   * - ``CORE_UTILIZATION``, ``CORE_MARGIN``
     - 30 %, 5 um
     - at a 1 um margin the pins on met3 clashed with the grid's via pads (doc/failures.rst)
   * - ``CORNERS``
     - slow fast
     - the flow repairs both corners, not only the typical one
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns, 0.05 ns
     - margin against the difference between the flow's parasitics and extraction
   * - ``CTS_ARGS``
     - the stock arguments and ``-no_insertion_delay``
     - one clock tree for the registers and the latch_clk gate, two buffers deep (see below)
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, flow/post_cts.tcl
     - timing is repaired after the constraints are read again with the tree built
   * - ``TNS_END_PERCENT``
     - 100
     - every failing endpoint is repaired, not only the worst few
   * - ``DONT_BUFFER_PORTS``
     - 1
     - the port buffers are the kit buffers of spice/sar10.spice
   * - ``DONT_USE_CELLS``
     - adds dfstp, dfsbp, dfbbn, dfbbp, dfrtn
     - flops with a set input are slow, and dfrtn has one weak size only (see below)

flow/post_cts.tcl sets ``::clock_tree_built``, reads the constraints from ``SAR_LOGIC_SDC``
(``SDC_FILE`` is unset in that step), estimates placement parasitics, repairs timing, sizes up the
drivers of slow output ports and legalises the placement. The constraints turn on propagated
clocks only when ``::clock_tree_built`` is set.

The clock reaches the latch_clk gate as well as the registers. With insertion delays on, the
clock tree synthesis gives the registers a tree of their own under an extra root buffer, three
clkbuf_16 deep, which put the registers 0.82 ns after the rising edge of the clk port at the slow
corner and 1.0 ns after the falling edge. With ``-no_insertion_delay`` every sink shares one
tree two buffers deep, and those figures become 0.62 and 0.79 ns.

repair_design sizes no flop, and most outputs come straight from a flop. A flop driving a port
with a transition above the 0.3 ns of the port rule (below) is therefore taken to its next size
in flow/post_cts.tcl, which gave a dfrtp_2 on sample_bottom_b and on nine driver gates.

At the slow corner a dfstp_1 takes 1.2 ns from clock to output with a 3 fF load, a dfrtp_1
0.72 ns. The flops of the logic that reset to one are therefore mapped as reset flops between
inverters. The falling-edge flops of sample_bottom and sample_bottom_b become rising-edge reset
flops behind a clock inverter, as in the Makefile's synthesis for the power testbench, because
the one dfrtn size took 1.16 ns into the two buf_16 of sample_bottom_b, where a dfrtp_2 takes
0.97 ns.

Corners
-------

The specification covers 1.62 to 1.98 V and -40 to 125 C. The kit's sky130_fd_sc_hd Liberty
closest to these is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Reason
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
     - The kit has ss files at 1.60 V for -40 and 100 C only, and the cold one is the slower.
       A buf_8 driving 0.74 pF takes 2.02 ns there against 1.49 ns at 100 C, and a session like
       flow/slack.tcl's with ss_100C_1v60 on the same routed design gave 0.23 ns more setup
       slack. 1.60 V is 20 mV below the specification.
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - the fastest file, 30 mV below the highest supply

Both corners carry a derate of 0.95 on early and 1.05 on late cell and net delays, set in the
constraints, so the flow repairs with it too.

Constraints
-----------

The clock is 14 MHz (71.43 ns) in the normal mode. No jitter or duty cycle is given for it, so
setup takes 0.1 ns of uncertainty between like edges and 0.35 ns between opposite edges, where a
duty-cycle error of up to 0.25 ns counts. Hold takes 0.05 ns.

The fast mode runs the same logic at 28 MHz. The flow repairs at 14 MHz, and the timing sessions
read the constraints a second time with ``SAR_LOGIC_CLOCK_MHZ=28``. The port rule below is fixed
in time after each edge, so only the paths between registers and the comparator decision depend
on the period. Paths between registers take under 3 ns against a half cycle of 17.9 ns or more,
and comp has 12 ns for the latch at 28 MHz against 30 ns at 14 MHz, which leaves the logic 2.86
ns after comp at 28 MHz and 2.71 ns at 14 MHz. The normal mode therefore sets every slack, and
the fast sessions confirm it.

Every output that reaches the analog blocks must be valid there within 3 ns of the clock edge
that launches it: the rising edge for the driver gates and sample_top, the falling edge for
sample_bottom, and each edge of clk for the edge of latch_clk that it causes. Each output passes
one buffer of spice/sar10.spice, whose delay at the slow corner is taken off the 3 ns, and each
port is loaded with that buffer's input capacitance. The loads below are estimates from the gate
areas of the blocks and the wire loads of sar10.spice, with a 0.3 ns transition into the buffer,
and every output port carries a maximum transition of 0.3 ns so that the buffer delays hold.
The slew_violations figure counts the pins above their transition limit, and a row of
signoff/sar10.toml holds it at zero.

.. list-table::
   :header-rows: 1

   * - Outputs
     - Buffer
     - Load
     - Buffer delay, ss_n40C_1v60
     - Left for the logic
   * - driver gates of bits 5 to 8 and 0 to 3, termination unit
     - buf_1
     - 12 fF
     - 0.45 ns
     - 2.55 ns
   * - driver gates of bit 9 and d4
     - buf_2
     - 35 fF
     - 0.55 ns
     - 2.45 ns
   * - sample_top
     - buf_16
     - 540 fF
     - 1.04 ns
     - 1.96 ns
   * - sample_top_b
     - buf_16
     - 630 fF
     - 1.17 ns
     - 1.83 ns
   * - sample_bottom
     - buf_4
     - 110 fF
     - 0.75 ns
     - 2.25 ns
   * - sample_bottom_b
     - two buf_16, one a side
     - 370 fF each
     - 0.8 ns
     - 2.2 ns
   * - latch_clk
     - buf_4
     - 25 fF
     - 0.5 ns
     - 2.5 ns

The fast corner is held to the same output delays, which is pessimistic because the buffers are
faster there. data[9:0] and valid go to the read-out, which takes them a cycle later. They keep
the 3 ns rule at the port with no buffer.

comp is driven by its buf_1 (the driving cell in the constraints). It settles at most 30 ns
after latch_clk reaches the StrongARM (12 ns at 28 MHz), and latch_clk gets there within its 3 ns
budget, so comp has an input delay of 33 ns after the falling edge (15 ns at 28 MHz) and is
captured at the next rising edge.
The rising edge of latch_clk cannot follow enable, because enable changes while clk is high and
holds latch_clk low, and that transition is a false path.

rst_n is taken as released from a register of the read-out on the rising edge, within 3 ns, so
recovery and removal are timed. A chip that releases it asynchronously must synchronize it
first.

pd is asynchronous to clk and driven like rst_n by a buf_4. It sets the two-stage synchroniser
and the wake-up flag of the logic without a clock, and its release reaches the rest of the logic
only through the synchroniser, so every path from pd is false. The release of the hold by the
wake-up flag, a register on clk, is timed as recovery and removal at every flop of the sequence.

Results
-------

Figures of ``signoff sim signoff/sar10.toml logic_flow`` on this revision, which took 87 s of
wall time on two threads. The sessions at 28 MHz gave the same slack as those at 14 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow (ss_n40C_1v60)
     - fast (ff_n40C_1v95)
   * - worst setup slack
     - 0.25 ns (sample_top)
     - 1.33 ns (sample_top)
   * - worst hold slack
     - 0.29 ns (removal at code[4])
     - 0.10 ns (removal at code[0])

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - setup_slack_ns
     - 0.252 ns (limit at least 0)
   * - hold_slack_ns
     - 0.102 ns (limit at least 0)
   * - route_violations
     - 0
   * - slew_violations
     - 0 (limit 0)
   * - cells after routing, without fill and taps
     - 242
   * - standard-cell area
     - 2,900 um2
   * - core area
     - 7,808 um2

The sampling phases set the setup slack. The clock tree puts the registers 0.62 ns after the
rising edge of the clk port at the slow corner and 0.79 ns after the falling edge, and a flop
takes 0.8 to 1.0 ns more, so the buffer of sample_bottom_b has about 1.5 ns left. sample_top
arrives 0.25 ns before its rule, after which its buf_16 takes 1.04 ns to drive the top-plate
switch units' NMOS gates. The first run
of the flow drove sample_bottom_b from one buf_8 (2.05 ns into 0.74 pF) and sample_top_b from a
buf_4 (1.45 ns into 0.28 pF), which missed the rule by 1.08 and 0.19 ns (doc/failures.rst).

The hold slack at the fast corner is set by the end of the wake-up hold: the wake-up flag releases
the reset of every flop of the sequence 0.58 ns after the rising edge, against a removal time
that asks for 0.48 ns.
