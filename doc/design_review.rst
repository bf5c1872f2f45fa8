Design review
=============

The plan of the converter was reviewed before any design work by reviewers who had only the
specification and the plan. A second reading of the plan later added S1 to S3. The table keeps
each finding that held, the fix as built and the testbench or run that covers it. Figures name
their run; "schematic" means the transistor netlists of spice/ with estimated wire loads.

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
     - Every switch that passes mid-scale (input gates, top plates to VCM, top-plate short) is a
       tgate unit of nfet_01v8_lvt 2/0.15 and pfet_01v8_lvt 10/0.35 with its n-well at VREFP.
     - sampling testbench at all four corners (signoff sim); dc_codes at every corner, ss_cold
       included (signoff run). Figures are in the README.
   * - R2
     - serious
     - A time constant of about 20 ns at mid-scale and 2 to 7 ns at the ends gives HD3 near
       -57 dBc at ss_cold, so SNDR falls to 51 to 55 dB.
     - One tgate unit per four DAC units keeps the input time constant under 2 ns at every
       corner and its spread 2 tau(0.9 V) - tau(0.45 V) - tau(1.35 V) near 1 ns.
     - sampling testbench at all four corners; convert at tt. The model's sndr row is not built
       yet (listed in signoff/pending).
   * - R3
     - serious
     - With sigma 2.5 mV and 2 mV of systematic offset, about 30 % of 30-sample runs miss 10 mV.
     - Preamplifier input pair 32/0.5 um, res_high_po loads 1.41 um wide, latch offset divided by
       a preamplifier gain of 24 to 30.
     - comp_offset, 30 samples at tt; comp_delay at ss_hot and ss_cold.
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
       logic as kit-cell transistors at tt. The routed logic's port timing is not run yet (S2).
   * - R7
     - minor
     - kT/C was taken on the whole array.
     - kT/C counts 32C + Cpx, about 2.5 pF a side (66 uV rms at 125 C).
     - The model is not built yet (listed in signoff/pending).
   * - R8
     - minor
     - bias_startup passes a start-up device that never turns off.
     - No figure unless the start-up branch ends below 1 % of the bias current.
     - bias_startup at every corner.
   * - R9
     - minor
     - The MIM unit moves with the cap corner while the wiring part of Cpy does not, so a bridge
       set at tt drifts.
     - The bridge is 6.02 x 6.02 um against 6 x 6 um units, for an estimated 17 fF on Y. Cpy must
       stay under 45 fF once drawn.
     - Model dnl at every corner and the drawn core are not built yet (listed in
       signoff/pending).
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
     - The logic flow is not built yet (listed in signoff/pending). power runs the synthesised
       logic on transistors at tt and checks its codes.
   * - S3
     - serious
     - An input step at the sampling instant drives the floating top plates 0.45 V above the switch
       wells while the input switches are still closed.
     - Interface rule: the input holds until the input switches open after the falling edge of
       cycle 3 (README).
     - dc_codes steps its input by up to full scale 5 ns after that edge.
