Top-plate switches at ff, 1.62 V and 125 C
==========================================

The row end_codes_hot_low (signoff/converter.toml) holds the codes of eight DC inputs from both
ends of the range within 1 LSB of their endpoint line on the whole converter extracted, at ff
with 1.62 V, 125 C and low resistors and capacitors, at input common modes of 0.8, 0.9 and 1.0 V.
The attempts below changed the top-plate and short switches. The layout attempts that followed
kept the plan's budgets for the converter's wiring: X straps at most 30 fF each and at most
0.1 fF from any gate or mode line to X.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
     - Run
   * - 0
     - tgate units (nfet_01v8_lvt 3 x 0.67/0.15 um, pfet_01v8_lvt 5 x 2/0.35 um) to VCM and as the
       short
     - 12.77, 2.63 and 0.88 LSB at 0.8, 0.9 and 1.0 V, not met (code 1021 read 1005, 1018 and
       1020)
     - ``signoff sim signoff/converter.toml end_codes --corner ff_cold --at temp=125 --at
       vdd=1.62 --at input_cm=0.8,0.9,1.0``
   * - 1
     - the same eight switches as kit devices in the top-level schematic: nfet_01v8_lvt
       5 x 4/0.5 um and pfet_01v8_lvt 2/0.75 um, sample_top on a buf_8
     - 0 LSB at all three, met; fast_codes at ss_cold exact; sampling tau 4.03 ns at ss_cold
     - ``signoff sim`` of end_codes, fast_codes and sampling on a copy of signoff/sar10.toml,
       the switches on their schematic
   * - 2
     - NMOS fingers of l = 0.35 um, 30 % less gate for 6 % more resistance, sample_top on a
       buf_16
     - 0 LSB at 0.8 V, met; sampling tau 4.10 ns and x_common_tau 12.0 ns at ss_cold; fast_codes,
       cm_codes and recovery_codes at ss_cold exact
     - the same copy
   * - 3
     - the drawn unit xswitch in a column of four a side, lines 1 um further in than before
     - Magic met4.5a and KLayout via4.2 failed at the crossings
     - ``signoff run signoff/converter.toml --only drc,lvs,lef``
   * - 4
     - lines at their earlier positions, the unit's links lengthened to reach them
     - DRC clean; straps 37.14 and 36.77 fF, not met
     - ``make converter-wiring``
   * - 5
     - shorts in the lower half of the column, the other X and vcm lines each over half of it
     - straps 31.82 and 31.37 fF, not met
     - ``make converter-wiring``
   * - 6
     - units turned so that each own X line ends at its last via, 6 um shorter
     - straps 28.13 and 27.72 fF, met; fast_b 0.1024 fF to xp, not met
     - ``make converter-wiring``
   * - 7
     - unit pitch 8.22 to 7.64 um, each link only as long as the lines it joins
     - straps 26.90 and 26.47 fF; fast_b 0.1013 fF, not met
     - ``make converter-wiring``
   * - 8
     - column 0.7 um further from the preamplifier, the n crossing's two holes joined
     - straps 27.16 and 26.70 fF, fast_b 0.0994 fF to xp, met; DRC, LVS and LEF pass; end_codes
       0 LSB at 0.8, 0.9 and 1.0 V on the extracted converter, met
     - ``make converter-wiring``, ``signoff run signoff/converter.toml --only drc,lvs,lef``,
       ``signoff sim signoff/converter.toml end_codes`` as in attempt 0
   * - 9
     - none; the first ``.ci/run`` with the unit
     - end_codes 0 LSB at all three, met; dc_codes on the extracted converter 0.84 LSB at ff_cold
       (code 1020 read 1021), within its row but no longer exact; X_p - X_n left 0.84 and
       -0.66 mV off by the units' opening for codes 4 and 1020; the power testbench gave no
       figure within its 30 minutes
     - ``.ci/run`` on a clean clone of 7f6170b
   * - 10
     - PMOS of 4/2 um in place of 2/0.75 um, whose gate charge takes out most of the NMOS's
       input-dependent charge; sample_top_b on a buf_16; pitch 8.87 um; column 0.2 um further
       out
     - injection testbench 0.17 mV at full scale at ff_cold (0.43 mV before); dc_codes and
       end_codes exact on the extracted converter at every corner and common mode, last residue
       of code 1020 at ff_cold 0.33 mV from the threshold; straps 28.9 and 28.5 fF; fast_b
       0.0993 fF to xp; setup slack 0.16 ns (sample_top_b)
     - ``make injection``, ``signoff run signoff/converter.toml -j 7``, ``make converter-wiring``,
       ``bash flow/run.sh``
