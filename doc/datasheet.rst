sar10 datasheet
===============

sar10 is a 10-bit, 1 MS/s, fully differential charge-redistribution SAR ADC in SKY130 for one
channel of a silicon drift detector read-out. It converts the 240 samples of one anode's analogue
memory in 240 us, well inside the 1 ms read-out window. The DAC is a capacitive-only split array:
each side holds two 5-bit binary sub-arrays of 8 x 8 um cap_mim_m3_1 units joined by a bridge
capacitor, and only the MSB sub-array samples the input. A two-stage resistively loaded
preamplifier and a StrongARM latch compare the two top plates, and the SAR logic
(SystemVerilog on sky130_fd_sc_hd) runs ten decisions from a 14 MHz clock. The converter runs
from one supply of 1.62 to 1.98 V over -40 to 125 C on 1.8 V devices only.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - References vrefp, vrefn
     - 1.4 V and 0.4 V, from outside
   * - Full scale
     - 2 V differential, 1 LSB = 1.953 mV
   * - Input common mode
     - 0.8 to 1.0 V
   * - Clock
     - 14 MHz, 14 cycles a conversion (28 MHz for 2 MS/s)
   * - Source impedance the testbenches assume
     - 200 ohm a side at the input, 10 ohm at each reference, 50 ohm with 1 ns edges at the clock

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - in
     - differential input
   * - vrefp, vrefn
     - in
     - references
   * - vdd, vss
     - supply
     - one supply for the analog blocks and the logic
   * - clk
     - in
     - conversion clock
   * - rst_n
     - in
     - asynchronous reset, active low; the converter tracks while it is asserted
   * - data[9:0]
     - out
     - code, updated at the rising edge that starts cycle 0
   * - valid
     - out
     - high for cycle 0 after each conversion

Timing
------

::

   cycle          0     1     2     3     4     5    ...   13    0     1
   clk            |--|__|--|__|--|__|--|__|--|__|--|__ ... |--|__|--|__|--|__
   sample_top     ------------------|_________________ ... ______|-----------
   sample_bottom  ---------------------|______________ ... _________|--------
   latch_clk      ___________________________|--|__|-- ... ___|--|__________
   valid          ------|_____________________________ ... ______|-----|____
   data[9:0]      X=================================== ... ======X===========
   vinp - vinn    <==== must hold ====>|  may change

The top-plate switches open at the rising edge of cycle 3, which is the sampling instant, and
the input switches open half a cycle later. The input must hold its value until then, because
the bottom plates still follow the input and a step there moves the floating top plates beyond
the switch wells. latch_clk is high in the low half of cycles 4 to 13, so the latch fires ten
times. Each decision is taken at the next rising edge, and the tenth at the rising edge that
starts the next conversion, where data[9:0] and valid are updated. Tracking lasts 2.5 cycles
(178 ns). At 28 MHz the same sequence runs with every interval halved.

Logic ports follow two rules, which the routed logic meets at its slow and fast corners with a 5 %
derate (doc/flow.rst): every output that reaches the analog blocks is valid within 3 ns of the
rising edge, buffer included, and comp may arrive 30 ns after latch_clk rises.

Performance
-----------

Every figure below comes from ``signoff sim`` runs of this revision, one testbench at one corner
at a time, and ``.ci/run`` repeats them in ``signoff run``. "Extracted" means that the cdac is
the drawn core's extracted netlist (capacitance only, both sides) while every other analog block
is its schematic with junction areas and estimated wire loads. The code testbenches run the SAR
logic in d_cosim (Verilator), and the power testbench runs the synthesised logic as kit-cell
transistors. The model takes its parameters from block simulations at the same corner
(doc/model.rst). The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V,
-40 C) and ff_cold (1.98 V, -40 C), with resistors and capacitors high at ss and low at ff.

.. list-table::
   :header-rows: 1
   :widths: 16 16 24 16 16 12

   * - Row
     - Limit
     - Figure
     - Corners
     - From
     - Testbench
   * - convert
     - at most 1 LSB
     - 0.32 LSB, largest code error against the fitted sine
     - tt
     - extracted
     - convert
   * - dc_codes
     - at most 1 LSB
     - 0 LSB, all eight codes exact
     - all four
     - extracted
     - dc_codes
   * - cm_codes (project's own)
     - at most 1 LSB
     - 0 LSB at input common modes of 0.8 and 1.0 V
     - all four
     - extracted
     - cm_codes
   * - fast_codes (stretch, 2 MS/s)
     - at most 1 LSB
     - 0 LSB, all eight codes exact
     - all four
     - extracted
     - fast_codes
   * - power
     - at most 400 uW
     - 201.0 uW
     - tt
     - extracted, logic as transistors
     - power
   * - reference_charge (reported)
     - none
     - 14.1 pC a conversion from VREFP (14.3 pC into VREFN)
     - tt
     - extracted
     - power
   * - bias_startup
     - at most 10 us
     - 1.2 to 1.8 us (ss_cold)
     - all four
     - schematic
     - bias_startup
   * - comp_delay
     - at most 30 ns at 0.9 mV
     - 0.36 ns
     - ss_hot, ss_cold
     - schematic
     - comp_delay
   * - comp_offset
     - within 10 mV at mean plus and minus 3 sigma
     - -5.15 to +4.57 mV (sigma 1.62 mV)
     - tt, 30 samples
     - schematic
     - comp_offset
   * - comp_noise
     - at most 400 uV rms
     - 185 to 250 uV rms (ss_hot), an estimate from .noise
     - all four
     - schematic
     - comp_noise
   * - dnl
     - at most 0.6 LSB
     - 0.18 to 0.20 LSB at mean plus 3 sigma, 3,000 draws
     - all four
     - model
     - model
   * - dnl_stretch (stretch)
     - at most 0.3 LSB
     - 0.18 to 0.20 LSB
     - all four
     - model
     - model
   * - missing_codes
     - 0
     - 0
     - all four
     - model
     - model
   * - sndr
     - at least 56 dB
     - 59.9 dB (ss_hot) to 60.3 dB (ff_cold), worst of 32 draws
     - all four
     - model
     - model
   * - agreement
     - at most 1 LSB
     - 0 LSB, the eight DC codes alike
     - all four
     - model against extracted
     - agreement
   * - logic_bench
     - 0 failures
     - 0 failures in 52 conversions
     - none (RTL)
     - Icarus Verilog
     - logic_bench
   * - logic_reset
     - 0 unknown outputs
     - 0 in 1,084 checks
     - none (RTL)
     - Icarus Verilog
     - logic_reset
   * - setup_slack
     - at least 0 ns
     - 0.043 ns (slow, sample_bottom_b)
     - ss_n40C_1v60, ff_n40C_1v95
     - routed logic
     - logic_flow
   * - hold_slack
     - at least 0 ns
     - 0.14 ns (fast, latch_clk)
     - ss_n40C_1v60, ff_n40C_1v95
     - routed logic
     - logic_flow
   * - route_violations
     - 0
     - 0
     - one routing
     - routed logic
     - logic_flow
   * - core_dnl (cdac)
     - at most 0.1 LSB
     - 0.021 to 0.042 LSB
     - all four
     - extracted
     - cdac_weights

The drawn core passes DRC in KLayout and Magic and LVS against spice/cdac.spice
(``signoff run signoff/cdac.toml``). Four planted faults are caught: a unit of bit 8 wired to
bit 7 in the layout (LVS), an open start-up branch in the bias (bias_startup), a PMOS of the
transmission gate typed 1 um wide (sndr falls to 53.8 dB at ss_cold) and a result register that
stores the code before the last decision (logic_bench).

The model's SNDR is set by quantization. At the worst draw of each corner, leaving out the
comparator and kT/C noise raises it by 0.6 to 1.0 dB, and leaving out the mismatch, the random
offset or the tracking error by at most 0.2 dB each. The comparator's input noise is 185 to
250 uV rms and kT/C on the top plates 34 to 45 uV rms. The third harmonic is at most -74.5 dBc
(ss_cold, where the tracking time constant spreads most).

.. image:: plots/model_spectrum.png
   :width: 60 %

.. image:: plots/model_dnl_inl.png
   :width: 60 %

The model's spectrum and its DNL and INL are those of the worst draw at ss_hot, the corner of the
lowest SNDR. The DNL and INL come from the code-density test on 2^20 samples of the same draw
without noise, and stay within 0.1 LSB.

.. image:: plots/convert_tt.png
   :width: 60 %

.. image:: plots/sampling_tau.png
   :width: 60 %

The convert testbench converts 16 samples of a -1 dBFS 100 kHz sine back to back at tt, and every
code lies within 0.32 LSB of the fitted sine. The input time constant (source, input switch and
half the top-plate short) is at most 3.74 ns at mid-scale (ss_cold), and its spread
2 tau(0.9 V) - tau(0.45 V) - tau(1.35 V) is 0.28 ns at tt, 0.71 ns at ss_hot, 1.94 ns at ss_cold
and 0.05 ns at ff_cold.

The plots are generated by ``make plots`` (scripts/plots.py and scripts/model_plots.py, from
``signoff sim`` runs of convert at tt, sampling at every corner and the model at ss_hot) and
``make layout-plot`` (scripts/plot_layout.py, from the GDS).

Area and reference charge
-------------------------

.. image:: plots/cdac_layout.png
   :width: 45 %

The drawn core of one side is 112.8 x 154.5 um (0.0175 mm2), so both sides take 0.035 mm2. The
routed SAR logic has 184 cells in a core of 6,756 um2 (die 93 x 93 um). The switches, the
preamplifier, the latch and the bias are not drawn yet, so the converter's area is not known.
Its budget is about 0.06 mm2.

The references give 14.1 pC a conversion (power testbench at tt), which is 14.1 uA at 1 MS/s.
A reference that serves 16 channels must therefore supply about 0.23 mA, with the switching
transients of every channel at the same clock edges.

Changes from the 2.5 V original
-------------------------------

The converter follows the 0.25 um original of the doctoral thesis on analog read-out circuits for
silicon sensors in submicron and deep-submicron CMOS (chapter 5), which ran from 2.5 V with
75 fF metal-metal units (18 x 18 um with spacing and routing) and an 8-bit main DAC coupled
directly to a 5-bit sub-DAC. Four things changed on the way to SKY130 at 1.62 V.

Switch headroom
   The original used complementary switches at 2.5 V (section 5.1). At 1.62 V and -40 C a
   plain 1.8 V transmission gate does not conduct at mid-scale, because both devices are about
   0.2 V short of threshold there. Every switch that passes mid-scale (the input gates, the
   top-plate switches and the short between the top plates) is therefore built from
   nfet_01v8_lvt and pfet_01v8_lvt. The input gates keep their PMOS well at VREFP to hold the
   body effect down. The top-plate and short switches have theirs at VDD, because at an input
   common mode of 0.8 V the top plate rises above VREFP, where a well at VREFP would take charge
   from it. The sampling time constant is then at most 3.74 ns at mid-scale and its spread
   2 tau(0.9 V) - tau(0.45 V) - tau(1.35 V) at most 1.94 ns, both at ss_cold (sampling
   testbench, extracted core).

Bridge value
   The original sampled on its 8-bit main DAC and reached the sub-DAC through one termination
   unit, an error of 1e-4 for a 5-bit sub-DAC (Table 5.2). sar10 splits 5 + 5 bits, so each LSB
   weight is set by the bridge, and every 32-code step moves by about 30 times the bridge's
   relative error. The LSB weights are exact for Cb = C(1 + Cpy/31C), where Cpy is all the
   capacitance from Y to an AC ground. With the extracted Cpy of 39.6 fF this asks for a bridge
   about 0.9 % above a unit. The bridge MIM is drawn at 8.03 x 8.03 um, because 6.3 fF of direct
   X-to-Y capacitance, nearly all of it the fringe between the bridge's own plates, counts as
   part of Cb. The extracted core's systematic DNL is 0.021 to 0.042 LSB (core_dnl), and the
   32-code step drifts by at most 0.067 LSB over the cap corners (model).

Top-plate parasitic
   Any capacitance from a bottom-plate net to X adds to that bit's weight, 0.24 LSB for each fF
   with a 133 fF unit, and any capacitance on Y changes the LSB weights. The floorplan therefore
   keeps every bottom-plate net and Y away from X, which leaves on the preamplifier's edge, and
   covers the bottom-plate routes with a met4 shield tied to vss. The extracted core has 200 fF
   from X to ground, which only lowers the gain (0.93 at tt), and 39.6 fF on Y, within the
   45 fF that the bridge's drift over the cap corners allows.

Unit mismatch
   The original had no matching data for its metal-metal units and assumed them good enough
   for 10 bits. The kit ships two figures for cap_mim_m3_1: the combined device models that
   every run here simulates carry sigma(dC/C) = 0.47 %·um / sqrt(Wc Lc) (CBCM data), and the
   older ngspice models carry 2.8 %·um. The 8 x 8 um unit gives a DNL at mean plus 3 sigma of
   0.18 to 0.20 LSB with the first figure and 1.06 to 1.07 LSB with the second (model bench,
   3,000 draws, every corner), so the unit meets the DNL rows only on the combined models'
   figure. Scaled by the inverse square root of the unit area, the older figure would need
   about 3.2 times the area (a 14.5 um unit) for the binding 0.6 LSB and about 13 times for the
   stretch row.
