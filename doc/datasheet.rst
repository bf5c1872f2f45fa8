sar10 datasheet
===============

sar10 is a 10-bit, 1 MS/s, fully differential charge-redistribution SAR ADC in SKY130 for one
channel of a silicon drift detector read-out. It converts the 240 samples of one anode's analogue
memory in 240 us, well inside the 1 ms read-out window. The DAC is a capacitive-only split array:
each side holds two 5-bit binary sub-arrays of 8 x 8 um cap_mim_m3_1 units joined by a bridge
capacitor, and only the MSB sub-array samples the input. A two-stage resistively loaded
preamplifier and a StrongARM latch compare the two top plates, and the SAR logic
(SystemVerilog on sky130_fd_sc_hd) runs ten decisions from a 14 MHz clock. A fast mode converts
at 2 MS/s from a 28 MHz clock, and a power-down mode draws almost nothing between read-out
bursts. The converter runs from one supply of 1.62 to 1.98 V over -40 to 125 C on 1.8 V devices
only.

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
     - 14 MHz in the normal mode, 28 MHz in the fast mode, 14 cycles a conversion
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
     - reset, active low, asserted asynchronously; the converter tracks while it is asserted,
       and the first valid code comes 59 clock edges after it rises
   * - pd
     - in
     - power-down, active high, asynchronous; the converter tracks and its bias is off while it
       is asserted
   * - fast
     - in
     - fast mode (2 MS/s at 28 MHz) when high, normal mode (1 MS/s at 14 MHz) when low; static
   * - data[9:0]
     - out
     - code, updated at the rising edge that starts cycle 0
   * - valid
     - out
     - high for cycle 0 after each conversion

Modes
-----

pd and fast change only while the converter is in power-down or in reset. Power is the supply
power at tt with the drawn blocks extracted and the logic as the kit's plain cell netlists,
without junction areas, cell parasitics or routing, so a chip's logic draws more.

.. list-table::
   :header-rows: 1

   * - pd
     - fast
     - Mode
     - Clock
     - Supply at tt
     - Testbench
   * - 0
     - 0
     - normal, 1 MS/s
     - 14 MHz
     - 75.4 uW
     - power
   * - 0
     - 1
     - fast, 2 MS/s
     - 28 MHz
     - 208.4 uW
     - power_fast
   * - 1
     - x
     - power-down
     - may stop
     - 0.010 uA (0.039 uA at ss_hot)
     - pd_current

pd takes effect without a clock. A conversion in progress is abandoned, valid stays low and
data[9:0] is cleared, so the read-out must take the last code before it raises pd. While pd is
high the bias is off, the preamplifier's tails carry no current, the latch is held in reset and
the array tracks the input. The VCM divider stays on, so 2 uA still flow between the references
(pd_current). After pd falls the logic waits 48 rising clock edges before its first sample, long
enough for the bias to restart (72 to 87 ns at every corner on the extracted bias,
bias_startup). The first valid code
comes on the 59th edge.

.. list-table::
   :header-rows: 1

   * - pd falling to
     - 14 MHz
     - 28 MHz
   * - first sample
     - 3.4 us
     - 1.7 us
   * - first valid code
     - 4.20 us
     - 2.10 us

The first-sample times come from the logic testbench (RTL in Icarus Verilog) and the first-valid
times from the pd_wake testbench at every corner. Every valid code after pd
falls equals the code of its input at every corner in both modes, and valid does not pulse
while pd is high (pd_wake).

Power-up and reset
~~~~~~~~~~~~~~~~~~

A reset is a power-down of the logic alone. While rst_n is low the logic holds the state that pd
gives it (drivers at the zero state, input and top-plate switches closed, latch_clk low, valid
low, data[9:0] cleared), and when rst_n rises it runs the same count of 48 rising edges before
its first sample. The bias runs whenever the supply is up and pd is low, and the drawn bias
settles 1.27 to 1.94 us after the start of a 1 us supply ramp (bias_startup), so at 28 MHz the
count still covers it about twice over when rst_n rises 0.1 us after the ramp. The converter is powered up as follows:

#. Hold rst_n low while vdd and the references ramp. pd and fast may take either level.
#. Release rst_n once vdd is within 1.62 to 1.98 V and the references are up, on a rising edge
   of the running clock as flow/constraint.sdc times it.
#. The first sample comes on the 48th rising edge after rst_n rises and the first valid code on
   the 59th, 4.2 us later at 14 MHz and 2.1 us later at 28 MHz.

The pd_wake testbench opens with this sequence: vdd and both references ramp from an all-zero
state in 1 us with the clock running, rst_n rises 0.1 us after the ramp, and the input sits at
the centre of code 862. Both valid codes before pd rises equal 862 at every corner in both
modes (the power_up row, at most 1 LSB). Without the count after a reset the first code read 1008
at ss_cold in the normal mode on the same testbench.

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

Logic ports follow two rules, which the routed logic meets at its slow and fast corners at 14 and
28 MHz with a 5 % derate (doc/flow.rst): every output that reaches the analog blocks is valid
within 3 ns of the rising edge, buffer included, and comp may arrive 30 ns after latch_clk
rises.

Performance
-----------

Every figure below comes from the ``.ci/run`` of commit 0500509 on a clean clone, which runs
every row at every corner in ``signoff run``, except where a row names another run. "Extracted"
means that the cdac (both sides), the preamplifier, the latch, every switch unit and the bias are
their drawn layouts' extracted netlists (capacitance only), while the Y switches and the
logic-to-analog buffers are schematics with junction areas, and the top-level wires carry the
loads of the drawn converter's extraction (doc/layout.rst). The last two rows simulate the whole
drawn converter extracted. The code
testbenches run the SAR
logic in d_cosim (Verilator), and the power, power_fast and pd_current testbenches run the
synthesised logic as kit-cell transistors. Every testbench runs in the normal mode with pd low,
except fast_codes and power_fast (fast mode at 28 MHz) and the runs of pd_wake and
recovery_codes in the fast mode. The model takes its parameters from block simulations at the
same corner (doc/model.rst). The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V,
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
     - 0.20 LSB, largest code error against the fitted sine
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
     - 0 LSB, all eight codes exact in the fast mode
     - all four
     - extracted
     - fast_codes
   * - recovery_codes (project's own)
     - at most 1 LSB
     - 0 LSB, codes 383, 767 and 895 exact in both modes
     - all four
     - extracted
     - recovery_codes
   * - recovery_codes_exact (printed)
     - 0 LSB
     - 0 LSB
     - all four
     - extracted
     - recovery_codes
   * - power
     - at most 400 uW
     - 75.4 uW in the normal mode
     - tt
     - extracted, logic as plain kit-cell netlists
     - power
   * - normal-mode power (project's goal)
     - at most 80 uW
     - 75.4 uW
     - tt
     - extracted, logic as plain kit-cell netlists
     - power
   * - power_fast (reported)
     - none
     - 208.4 uW in the fast mode at 2 MS/s
     - tt
     - extracted, logic as plain kit-cell netlists
     - power_fast
   * - reference_charge (reported)
     - none
     - 14.2 pC a conversion from VREFP (14.3 pC into VREFN), 13.2 pC in the fast mode, the mean
       of the conversions of codes 1020 and 161, and it changes with the code
     - tt
     - extracted
     - power, power_fast
   * - pd_supply (project's own)
     - at most 1 uA
     - 0.010 uA
     - tt
     - extracted, logic as transistors
     - pd_current
   * - pd_supply_hot (reported)
     - none
     - 0.039 uA
     - ss_hot
     - extracted, logic as transistors
     - pd_current
   * - power_up (project's own)
     - at most 1 LSB
     - 0 LSB in both modes, after a 1 us supply ramp with rst_n released 0.1 us later
     - all four
     - extracted
     - pd_wake
   * - wake_codes (project's own)
     - at most 1 LSB
     - 0 LSB in both modes
     - all four
     - extracted
     - pd_wake
   * - wake_time (project's own)
     - at most 5 us
     - 4.20 us at 14 MHz
     - all four
     - extracted
     - pd_wake
   * - valid_during_pd (project's own)
     - 0
     - 0 in both modes
     - all four
     - extracted
     - pd_wake
   * - bias_startup
     - at most 10 us
     - 1.27 to 1.94 us after a supply ramp (ss_cold), 72 to 87 ns after pd falls
     - all four
     - extracted, bias included
     - bias_startup
   * - comp_delay
     - at most 30 ns at 0.9 mV
     - 1.01 ns (ss_cold) and 1.01 ns (ss_hot)
     - ss_hot, ss_cold
     - extracted
     - comp_delay
   * - comp_offset
     - within 10 mV at mean plus and minus 3 sigma
     - -6.18 to +7.21 mV
     - tt, 30 samples
     - extracted
     - comp_offset
   * - comp_noise
     - at most 400 uV rms
     - 172 to 242 uV rms (ss_hot), an estimate from .noise
     - all four
     - extracted
     - comp_noise
   * - stage_tau (project's own)
     - at most 2.6 ns
     - 1.86 to 2.57 ns (ss_hot), second stage, normal mode, with the drawn lines to the latch
     - all four
     - extracted
     - comp_noise
   * - preamp_gain (project's own)
     - 20 to 60
     - 22.6 (ss_cold) to 31.7 (ff_cold), normal mode
     - all four
     - extracted
     - comp_noise
   * - preamp_gain_fast (project's own)
     - 20 to 40
     - 24.3 (ss_cold) to 31.1 (ff_cold), fast mode
     - all four
     - extracted
     - comp_noise
   * - preamp_gain_hot_low (project's own)
     - 20 to 60
     - 29.0, normal mode
     - ff_cold at 125 C and 1.62 V
     - extracted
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
     - 59.98 dB (ss_hot) to 60.38 dB (ff_cold), worst of 32 draws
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
     - 0 failures in 130 conversions, 12 abandoned by pd or rst_n, 16 wake-ups after pd or rst_n, 14 and 28 MHz
     - none (RTL)
     - Icarus Verilog
     - logic_bench
   * - logic_reset
     - 0 unknown outputs
     - 0 in 5,734 checks
     - none (RTL)
     - Icarus Verilog
     - logic_reset
   * - setup_slack
     - at least 0 ns
     - 0.339 ns (slow, sample_bottom_b)
     - ss_n40C_1v60, ff_n40C_1v95
     - routed logic
     - logic_flow
   * - hold_slack
     - at least 0 ns
     - 0.102 ns (fast)
     - ss_n40C_1v60, ff_n40C_1v95
     - routed logic
     - logic_flow
   * - route_violations
     - 0
     - 0
     - one routing
     - routed logic
     - logic_flow
   * - slew_violations (project's own)
     - 0
     - 0
     - ss_n40C_1v60, ff_n40C_1v95
     - routed logic
     - logic_flow
   * - core_dnl (cdac)
     - at most 0.1 LSB
     - 0.021 to 0.042 LSB
     - all four
     - extracted
     - cdac_weights
   * - comp_offset (preamp)
     - within 10 mV at mean plus and minus 3 sigma
     - -8.01 to +6.89 mV
     - tt, 30 samples
     - extracted preamplifier
     - comp_offset
   * - comp_delay (strongarm)
     - at most 30 ns at 0.9 mV
     - 0.94 ns (ss_cold) and 1.15 ns (ss_hot)
     - ss_hot, ss_cold
     - extracted latch
     - comp_delay
   * - sampling_tau (tgate)
     - at most 7 ns at mid-scale
     - 1.17 (ff_cold) to 3.63 ns (ss_cold)
     - all four
     - extracted switch unit
     - sampling
   * - bias_startup (bias)
     - at most 10 us
     - 1.27 (ff_cold) to 1.94 us (ss_cold) after a supply ramp, 75 to 81 ns after pd falls
     - all four
     - extracted bias
     - bias_startup
   * - dc_codes (converter)
     - at most 1 LSB
     - 0 LSB, all eight codes exact
     - all four
     - extracted converter, top-level wiring included
     - dc_codes
   * - end_codes_hot_low (converter, project's own)
     - at most 1 LSB
     - 0 LSB, codes 2, 95, 383, 511, 512, 767, 895 and 1021 exact at input common modes of 0.8,
       0.9 and 1.0 V
     - ff devices, 1.62 V, 125 C, resistors and capacitors low
     - extracted converter, top-level wiring included
     - end_codes

The five rows above the last two are those of the drawn blocks' own configurations (signoff/cdac.toml,
preamp.toml, strongarm.toml, tgate.toml and bias.toml). Each simulates its block extracted and every other
block on its schematic, so their figures differ a little from the converter's rows above, which
simulate every drawn block extracted. The last two rows are those of signoff/converter.toml, the
whole converter drawn as one macro and extracted. Every drawn block passes DRC in KLayout and Magic, LVS
against its schematic and signoff's check of its LEF abstract.

The comparator's systematic offset (comp_offset at each corner without mismatch, the latch on its
schematic) is 0.09 mV at every corner with the preamplifier extracted (the
comp_offset_systematic row of signoff/preamp.toml), against 0.03 mV at tt, ss_hot and ss_cold and
-0.03 mV at ff_cold with it on its schematic (``signoff sim signoff/preamp.toml comp_offset
--samples 0 --schematic``). The bisection resolves 0.06 mV, so the drawing moves the systematic offset by one
step at most.

Eight planted faults are caught: a unit of bit 8 wired to bit 7 in the cdac layout and a finger of
the preamplifier's first-stage cross-quad with its drain on the other side (both LVS), a PMOS of the
switch unit typed 1 um wide in its schematic (LVS against the drawn unit), a bridge capacitor whose
side is typed 8.30 um in place of 8.03 um in the cdac's schematic and drawing alike (dnl of the
model, 2.17 to 2.18 LSB at the four corners, with 31 missing codes at tt), an open start-up branch
in the bias and a start-up sense device on the wrong node, which keeps the bias off after power-down
(both bias_startup, each planted in the bias's schematic and drawing alike), a result register that stores the code before the last decision and a wake-up
without its count (both logic_bench).

The model's SNDR is set by quantization. At the worst draw of each corner, leaving out the
comparator and kT/C noise raises it by 0.5 to 1.0 dB, and leaving out the mismatch, the random
offset or the tracking error by at most 0.2 dB each. The comparator's input noise is 170 to
256 uV rms in the normal mode and kT/C on the top plates 35 to 45 uV rms. The third harmonic is
at most -74.4 dBc (ss_cold, where the tracking time constant spreads most).

The model leaves out one difference from the transistors, the sampling instant. The model
samples at the clock edge, and the transistors about 0.4 to 0.5 ns later, when the top-plate
switches have opened behind their buffers. On the residue study's 24 conversions of a sine
(``make residue``, drawn blocks extracted), the input that each conversion held lies within
0.021 LSB rms (tt) and 0.035 LSB rms (ss_hot) of the source once that constant delay, an offset and a gain are
fitted. The delay changes the SNDR of the model's 4,096-sample record by at most 0.02 dB, but on
a record of a few hundred samples it can move the SNDR by up to 1 dB, and a code here and there by
one LSB, without any error between them (doc/model.rst).

.. image:: plots/model_spectrum.png
   :width: 60 %

.. image:: plots/model_dnl_inl.png
   :width: 60 %

The model's spectrum and its DNL and INL are those of the worst draw at ss_hot, the corner of the
lowest SNDR. The DNL and INL come from the code-density test on 2^20 samples of the same draw
without noise, and stay within 0.10 LSB.

.. image:: plots/convert_tt.png
   :width: 60 %

.. image:: plots/sampling_tau.png
   :width: 60 %

The convert testbench converts 16 samples of a -1 dBFS 100 kHz sine back to back at tt, and every
code lies within 0.20 LSB of the fitted sine. The input time constant (source, input switch and
half the top-plate short, drawn blocks extracted) is at most 4.17 ns at mid-scale (ss_cold),
and its spread 2 tau(0.9 V) - tau(0.45 V) - tau(1.35 V) is 0.34 ns at tt, 0.81 ns at ss_hot,
1.97 ns at ss_cold and 0.05 ns at ff_cold.

The plots are generated by ``make plots`` (scripts/plots.py and scripts/model_plots.py, from
``signoff sim`` runs of convert at tt, sampling at every corner and the model at ss_hot) and
``make layout-plot`` (scripts/plot_layout.py, from the GDS).

Area and reference charge
-------------------------

.. image:: plots/cdac_layout.png
   :width: 45 %

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Instances
     - Area
   * - cdac core
     - 112.8 x 154.5 um
     - 2
     - 34,908 um2
   * - preamplifier
     - 27.6 x 136.7 um
     - 1
     - 3,772 um2
   * - StrongARM latch
     - 11.1 x 20.3 um
     - 1
     - 226 um2
   * - input switch unit
     - 4.9 x 7.2 um
     - 20
     - 701 um2
   * - top-plate switch unit
     - 8.87 x 6.12 um
     - 8
     - 434 um2
   * - bias, with 8 pF of vcm decoupling
     - 66.8 x 107.0 um
     - 1
     - 7,145 um2
   * - routed SAR logic (die)
     - 98.9 x 98.9 um
     - 1
     - 9,781 um2

The drawn blocks and the routed logic take 0.057 mm2 (areas from ``signoff run`` of each
configuration and from the logic flow). The converter drawn as one macro, with the bias, the
switch banks and the buffer row, is 343.5 x 301.5 um (0.104 mm2, below), against a budget of
about 0.05 mm2. Floorplans and matching are in doc/layout.rst.

The references give 14.2 pC a conversion from VREFP, the mean of the power testbench's
conversions of codes 1020 and 161 at tt, and it changes with the code. That is 14.2 uA at
1 MS/s, so a reference that serves 16 channels must supply about 0.23 mA at those codes, with the
switching transients of every channel at the same clock edges.

Converter macro
---------------

.. image:: plots/sar10_layout.png
   :width: 60 %

The converter without its logic is one macro, ``sar10``, of 343.5 x 301.5 um (103,577 um2) with
its abstract in ``build/lef/sar10.lef``. Its logic pins face the logic along the bottom edge on
met2 at the 0.46 um routing pitch, so a routed logic block placed below it joins them with
straight straps. Each supply is one net inside the macro and is pinned on both side edges and
along the top edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Function
   * - vinp, vinn
     - left, right
     - met3
     - differential input
   * - vrefp, vrefn, vdd, vss
     - left, right and top
     - met4 (sides), met3 (top)
     - references and supply
   * - p_pg5 to p_pg9, p_pgt, p_ng5 to p_ng9, p_ngt, p_d0 to p_d4
     - bottom, left half
     - met2
     - P-side driver gates from the logic
   * - n_pg5 to n_pg9, n_pgt, n_ng5 to n_ng9, n_ngt, n_d0 to n_d4
     - bottom, right half
     - met2
     - N-side driver gates from the logic
   * - sample_bottom, sample_bottom_b, latch_clk
     - bottom, by the axis
     - met2
     - input switch phases and latch clock from the logic
   * - comp
     - bottom, by the axis
     - met2
     - comparator decision to the logic
   * - sample_top, fast
     - bottom, left end
     - met2
     - top-plate switch phase from the logic, mode
   * - sample_top_b, pd
     - bottom, right end
     - met2
     - top-plate switch phase from the logic, power-down

The extracted macro converts the eight DC inputs of dc_codes exactly at tt, ss_hot, ss_cold and
ff_cold, and the eight inputs of end_codes, codes near both ends after seven conversions, exactly
at ff, 1.62 V and 125 C at input common modes of 0.8, 0.9 and 1.0 V
(``signoff run signoff/converter.toml``). Its X straps carry 28.9 and 28.5 fF of top-level
wiring, no line of the logic that switches during a conversion has a capacitance to X in the
extraction, and the static mode line fast_b has 0.099 fF to xp and 0.022 fF to xn.

Changes from the 2.5 V original
-------------------------------

The converter follows the 0.25 um original of the doctoral thesis on analog read-out circuits for
silicon sensors in submicron and deep-submicron CMOS (chapter 5), which ran from 2.5 V with
75 fF metal-metal units (18 x 18 um with spacing and routing) and an 8-bit main DAC coupled
directly to a 5-bit sub-DAC. Four things changed on the way to SKY130 at 1.62 V.

Switch headroom
   The original used complementary switches at 2.5 V (section 5.1). At 1.62 V and -40 C a
   plain 1.8 V transmission gate does not conduct at mid-scale, because both devices are about
   0.2 V short of threshold there. The input gates are therefore built from nfet_01v8_lvt and
   pfet_01v8_lvt, with their PMOS well at VREFP to hold the body effect down. The top-plate and
   short switches pass only VCM but must hold a floating top plate that reaches 1.45 V, 0.17 V
   from a PMOS gate at VDD = 1.62 V, where a low-Vt PMOS of the input gates' size would leak the
   top plate's charge away at 125 C. They conduct through wide nfet_01v8_lvt fingers of
   l = 0.35 um, with one long pfet_01v8_lvt finger beside them, and their PMOS well is at VDD,
   because at an input common mode of 0.8 V the top plate rises above VREFP. The sampling time
   constant is then at most 4.17 ns at mid-scale and its spread
   2 tau(0.9 V) - tau(0.45 V) - tau(1.35 V) at most 1.97 ns, both at ss_cold (sampling
   testbench, drawn blocks extracted).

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
