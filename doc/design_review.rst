Design review
=============

The plan of the converter was reviewed before any design work by reviewers who had only the
specification and the plan. A second reading of the plan later added S1 to S3, and a reading of
the first-cut converter against the revised plan added R11 to R17. A reading of the plan's
third revision, which adds the normal, fast and power-down modes, added R18 to R22, and a reading
of its fourth revision (power-up, the drawn converter, the channel, the shared reference and the
bridge calibration) added R23 to R28. The table keeps each finding
that held, the fix as built and the testbench or run that covers it. Figures name their run.
"Schematic" means the transistor netlists of spice/ with estimated wire loads, "extracted" the
drawn cdac core from signoff's extraction with the rest as schematic, and "model" the Python
model.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - R1
     - serious
     - Plain 1.8 V transmission gates do not conduct at 0.9 V at ss_cold (1.62 V, -40 C), so the
       top plates and the mid-scale inputs are not refreshed.
     - The input gates are tgate units of nfet_01v8_lvt 2/0.15 and pfet_01v8_lvt 10/0.35, n-wells
       at VREFP. The top-plate and short switches are xswitch units, whose wide nfet_01v8_lvt
       fingers pass VCM, because the tgate's PMOS leaked from a floating top plate at ff, 1.62 V
       and 125 C.
     - sampling testbench at all four corners (signoff sim); dc_codes at every corner, ss_cold
       included, and end_codes at ff, 1.62 V and 125 C (signoff run). Figures are in the README.
   * - R2
     - serious
     - A time constant of about 20 ns at mid-scale and 2 to 7 ns at the ends gives HD3 near
       -57 dBc at ss_cold, so SNDR falls to 51 to 55 dB.
     - One tgate unit per four DAC units keeps the input time constant under 2 ns at every
       corner and its spread 2 tau(0.9 V) - tau(0.45 V) - tau(1.35 V) near 1 ns.
     - sampling testbench at all four corners; convert at tt; the model's sndr at every corner
       takes the sampling testbench's time constants (third harmonic at most -74.5 dBc, at
       ss_cold).
   * - R3
     - serious
     - With sigma 2.5 mV and 2 mV of systematic offset, about 30 % of 30-sample runs miss 10 mV.
     - Preamplifier input pair 32/0.5 um, latch offset divided by a preamplifier gain of 22.6 to 38.7
       in the normal mode. The loads became 0.69 and 0.35 um wide segments with the modes (R19),
       against the 1.41 um of the plan's offset budget, and the offset run still holds 10 mV with
       the preamplifier and the latch drawn.
     - comp_offset, 30 samples at tt in the normal mode, drawn preamplifier and latch extracted
       (-6.69 to +6.34 mV, sigma 2.17 mV); comp_delay at ss_hot and ss_cold.
   * - R4
     - serious
     - Sampling on both sub-arrays drives Y to -0.07 V and 1.84 V at a full-scale input.
     - The input is sampled on the MSB sub-array and the termination unit only. The LSB plates are
       always driven and Y is reset to VREFN (P side) or VREFP (N side) through standard devices.
     - convert prints the range of Y on both sides; dc_codes converts codes 4 and 1020 at every
       corner.
   * - R5
     - minor
     - Inputs at codes 511 and 512 fall within 1 uV of a transition, and a stuck low bit reads at
       most 1 LSB.
     - dc_codes applies the centres of codes 4, 161, 302, 509, 514, 701, 862 and 1020.
     - dc_codes; tests/test_post.py holds a stuck low bit to an error of exactly 1 LSB.
   * - R6
     - minor
     - DAC, preamplifier and logic delays overrun the 35.7 ns half cycle.
     - DAC drivers sized at 0.5/1 um per unit, preamplifier in two fast resistive stages, logic
       outputs straight from registers.
     - convert and dc_codes with d_cosim logic; fast_codes at 28 MHz; power with the synthesised
       logic as kit-cell transistors at tt; logic_flow times the routed logic's ports (S2).
   * - R7
     - minor
     - kT/C was taken on the whole array.
     - kT/C counts 32C + Cpx, about 4.5 pF a side with 8 x 8 um units (49 uV rms differential at
       125 C).
     - The model's kT/C takes the extracted capacitance on X at the corner's temperature
       (4.79 pF and 41.6 uV rms at tt, 45.1 uV rms at ss_hot), in sndr at every corner.
   * - R8
     - minor
     - bias_startup passes a start-up device that never turns off.
     - No figure unless the start-up branch ends below 1 % of the bias current.
     - bias_startup at every corner.
   * - R9
     - minor
     - The MIM unit moves with the cap corner while the wiring part of Cpy does not, so a bridge
       set at tt drifts.
     - Cpy of the drawn core is 39.6 fF (extracted), under 45 fF. The bridge is 8.03 x 8.03 um
       against 8 x 8 um units, set on the extracted core.
     - model prints the 32-code step and its drift over the cap corners, 0.045 to 0.067 LSB
       (extracted, signoff sim at every corner); cdac_weights (core_dnl) at every corner.
   * - R10
     - minor
     - comp_delay at 0.9 mV with 2 mV of systematic offset decides the wrong way.
     - Covered by the systematic offset of R3.
     - comp_delay prints no decision time unless both decisions have the right sign.
   * - S1
     - serious
     - An open start-up device leaves the beta multiplier at zero current, and "within 5 % of its
       final value" is then met at once on leakage.
     - bias_startup carries a second copy of the bias, started with its inner nodes in the
       running state, and gives no figure unless the ramped copy ends within 5 % of it.
     - bias_startup; the planted fault bias_startup_open (tests/faults/) must fail it.
   * - S2
     - serious
     - Logic delays of 10 ns at ss would fire the latch before the DAC has settled, and no row
       times the logic ports.
     - Port constraints for the logic flow: driver gates valid within 3 ns of the rising edge,
       comp arriving 30 ns after latch_clk, which is launched by the falling edge, buffer delays
       included.
     - logic_flow (flow/constraint.sdc): routed, setup slack 0.339 ns at ss_n40C_1v60 and hold
       slack 0.102 ns at ff_n40C_1v95 with a 5 % derate, at 14 and 28 MHz. power runs the synthesised logic on
       transistors at tt and checks its codes.
   * - S3
     - serious
     - An input step at the sampling instant drives the floating top plates 0.45 V above the switch
       wells while the input switches are still closed.
     - Interface rule: the input holds until the input switches open after the falling edge of
       cycle 3 (README).
     - dc_codes steps its input by up to full scale 5 ns after that edge.
   * - R11
     - minor
     - The kit's older ngspice models carry 2.8 %·um of MIM mismatch against 0.47 %·um in the
       combined models that every run simulates, so a model on the older figure sizes a far
       larger unit than the runs justify.
     - The model draws every unit from the combined models' coefficient and prints the older
       figure's result under a name of its own.
     - model at every corner (extracted): dnl_lsb 0.18 to 0.20 LSB, dnl_older_models_lsb 1.06
       to 1.07 LSB.
   * - R12
     - minor
     - With 6 x 6 um units the stretch row dnl_stretch (0.3 LSB) leaves no room for the core's
       systematic DNL.
     - 8 x 8 um units. The switches, drivers and buffers were checked against the 1.8 times
       larger load and kept their sizes.
     - model dnl at every corner (0.18 to 0.20 LSB); sampling at every corner (tau at
       mid-scale at most 3.7 ns, spread at most 1.9 ns at ss_cold and 0.3 ns at tt);
       dac_settling (2.7 to 5.7 ns against 20 ns); dc_codes and fast_codes at every corner and
       convert at tt, all extracted.
   * - R13
     - serious
     - At an input common mode of 0.8 V X rises to about 1.46 V near full scale, past the wells
       of the X and short switches at VREFP, and the first cut lost a code at ss_hot.
     - The PMOS wells of the X-to-VCM and short switches are at VDD. The input common-mode range
       is 0.9 V plus or minus 0.1 V.
     - cm_codes, a row of the project's own, at every corner (codes 4, 1019, 161 and 862 at 0.8
       and 1.0 V, extracted); sampling at ss_cold (3.7 ns with the wells at VDD, extracted).
   * - R14
     - minor
     - The comparator testbenches drove 2.4 pF through 1 kohm, the first cut's top plate.
     - The DAC-like source is a MIM of 33 units' area plus 90 fF of junctions and wiring (4.5 pF
       at tt, 5.1 pF at ss) behind 143 ohm, which settles like the extracted array at its slowest
       (5.7 ns to 0.25 LSB, R19).
     - comp_delay at ss_hot and ss_cold (0.42 to 0.64 ns), comp_noise at every corner (201 to
       273 uV), comp_offset at tt with 30 samples (-4.41 to +4.66 mV), schematic, normal mode.
   * - R15
     - serious
     - Drivers between the array and the preamplifier and bottom-plate routes under X straps add
       about 0.24 LSB to a bit's weight for every fF of coupling to X.
     - X leaves on the preamplifier's edge and the drivers sit on the far edge. The LSB group and
       Cb form their own group behind a fence of dummies. Bottom-plate tracks run on met2 under
       the plates of other units, with a met4 shield over the MSB field, the fence and the ring.
       The LSB channels have no shield, because it raised Cpy above 80 fF.
     - cdac_weights (core_dnl) at every corner, extracted: 0.021 to 0.042 LSB against 0.1 LSB,
       with each bit's weight error printed.
   * - R16
     - serious
     - X cells facing Y cells give 11 to 15 fF of Cxy, which does not follow the cap corners and
       moves every 32-code step by 0.3 to 0.46 LSB at ss and ff_cold.
     - X and Y metal never face each other. Of the 6.3 fF of extracted X-to-Y capacitance about
       0.3 fF lies outside Cb's own cell. The rest is the fringe between Cb's plates, which every
       unit carries too, and the bridge size allows for it.
     - cdac_weights at ss_hot, ss_cold and ff_cold (extracted, core_dnl at most 0.042 LSB); model
       step32_drift_lsb at most 0.067 LSB.
   * - R17
     - serious
     - A bridge with its met3 plate on X couples to the neighbours' bottom plates on X.
     - Cb's top plate (capm) is on X and its met3 plate on Y.
     - LVS of the drawn core against spice/cdac.spice (signoff run signoff/cdac.toml);
       cdac_weights (core_dnl).
   * - R18
     - serious
     - With the preamplifier at a quarter of its current but the bias as built (20 uA), the normal
       mode draws about 97 uW at tt against the 80 uW goal.
     - The bias is rescaled to 6.7 uA from vdd (core branches of 1.9 uA, a vbn leg of 2.8 uA that
       the tail units copy up to about 10 uA), with power-down switches.
     - power in the normal mode at tt: 75.8 uW (goal at most 80 uW), logic as transistors;
       bias_startup at every corner (1.21 to 1.81 us after a supply ramp, 61 to 69 ns after pd
       falls); pd_wake at every corner. All schematic with the extracted core.
   * - R19
     - serious
     - Four 1.41 x 68 um load segments at a quarter of the current give a stage time constant of
       about 3.7 ns at ss_cold, because each segment carries 6.2 fF at each end, so a kept bit
       followed by a trial just above the input does not recover in the 27 ns left. comp_delay's
       step left the preamplifier 31 ns and would not show it.
     - Narrow segments (0.69 um wide, 21 and 14.5 um long in the first stage; 0.35 um wide, 28.5
       and 22.4 um long in the second) with the drop mostly in the second stage and a second
       pair of 4/0.5 um; comp_delay's step moves 3 ns after the rising edge and settles in
       5.7 ns; a recovery_codes testbench.
     - stage_tau (comp_noise, each stage from its own nodes) at most 2.22 ns (ss_hot, second
       stage) against 2.6 ns with the drawn blocks extracted; recovery_codes exact at every
       corner in both modes; comp_delay 1.01 ns at ss_cold and ss_hot; dc_codes and fast_codes
       exact at every corner.
   * - R20
     - serious
     - With the older model set's MIM figure (2.8 %·um) a bridge trim alone lowers the largest
       DNL from 1.06 to about 1.05 LSB, because the MSB units' mid-scale step dominates.
     - No calibration is built. The datasheet states the DNL at both figures and that only a
       calibration of the MSB weights or a unit of about 14.5 um covers the older figure.
     - model at every corner: dnl_older_models_lsb 1.06 to 1.07 LSB; datasheet note on unit
       mismatch.
   * - R21
     - minor
     - In the normal mode the pairs move toward weak inversion, so the gain rises above the fast
       mode's 20 to 40.
     - Gain of 20 to 60 in the normal mode and 20 to 40 in the fast mode, measured in both.
     - preamp_gain 22.6 to 38.7 (28.9 at ff, 1.62 V and 125 C, the row preamp_gain_hot_low) and
       preamp_gain_fast 23.0 to 35.0 (comp_noise, every corner, drawn blocks extracted), rows of
       the project's own.
   * - R22
     - minor
     - With pd high and the clock stopped from time zero, the operating point leaves the NOR SR
       latch metastable and drawing about 47 uA, so the power-down current reads tens of uA.
     - pd_current converts twice, then raises pd and stops the clock, and takes the currents from
       the same transient after the bias has turned off.
     - pd_current: 0.008 uA at tt (pd_supply, at most 1 uA) and 0.036 uA at ss_hot, logic as
       kit-cell transistors, schematic.
   * - R23
     - serious
     - A 1 us supply ramp from zero with the clock running and rst_n released 0.1 us after it: a
       reset skipped the wake-up count, so the first conversion started before the bias was up
       and the first valid code read 159 LSB high at ss_cold with four drawn blocks.
     - A reset is a power-down of the logic alone: rst_n sets the power-down synchroniser, the
       wake-up count and the wake-up flag, and its release runs the same 48-edge count as pd
       falling. The datasheet gives the power-up sequence.
     - power_up row (pd_wake, both modes, every corner, with the four drawn blocks extracted):
       both valid codes before pd equal 862. The previous logic on the
       same testbench read 1008 for an input at code 862 at ss_cold. logic_bench starts from the
       release of rst_n with a comparator that is wrong for 1.2 us after it, and asserts rst_n in
       a count and in mid-conversion at 28 MHz.
   * - R24
     - serious
     - An N-side trim switch as an NMOS to VREFP has 0.22 V of gate drive at ss and floats every
       N-side trim capacitor.
     - Not built yet. The trim bank belongs to the bridge calibration, which is later work; the
       drawn converter leaves room for it at each core's Y exit.
     - None yet.
   * - R25
     - serious
     - A dither on LSB bit 3 added back instead of subtracted reads every dithered code 16 high,
       and code 1020 clips.
     - Not built yet (bridge calibration).
     - None yet.
   * - R26
     - serious
     - An estimator that sums the dither sign times the code over 1e6 conversions of a still
       baseline needs about 3e7 conversions a trim step.
     - Not built yet (bridge calibration).
     - None yet.
   * - R27
     - serious
     - An estimator that counts every 32-code boundary trades the bridge for the MSB units'
       mismatch at the 512 step.
     - Not built yet (bridge calibration).
     - None yet.
   * - R28
     - minor
     - The new testbenches would add more than 100 CPU-minutes to CI, about 55 minutes against 30.
     - The power-up case opens the pd_wake deck instead of a transient of its own. The wake-up
       count that every code testbench now runs after its reset takes its first 44 edges from a
       100 MHz burst, so it adds 0.44 us to each run.
     - ``.ci/run`` on a clean clone of 0500509: 33.5 minutes on 8 cores, over the 30-minute
       budget (signoff/pending, doc/attempts/ci_time.rst).
