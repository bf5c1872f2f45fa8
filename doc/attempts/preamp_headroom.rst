Preamplifier headroom at ff_hot_low
===================================

At the ff_hot_low crossing (ff devices, 1.62 V, 125 C, low resistors and capacitors) the
normal-mode preamplifier gain read 10.3, because the second pair had 0.10 V from drain to source.
The mend had to keep stage_tau, preamp_gain and preamp_gain_fast 10 % inside their bounds at the
four sign-off corners and at that crossing: stage_tau at most 2.34 ns, preamp_gain 22 to 54 and
preamp_gain_fast 22 to 36. Each attempt below names its change, the figures it gave and the run.

Attempts 1 to 5 were trials on a scratch copy of the extracted preamplifier
(build/extracted/preamp.spice), with the sizes of its devices edited in place and the wiring
left as drawn, simulated by a copy of the comp_noise testbench that also prints each stage's gain
and the operating points. The copy was listed as the preamplifier's schematic in a scratch
configuration with the other three blocks extracted, and neither was committed. The copy
reproduced the drawn block's figures exactly before any edit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 48 16

   * - Attempt
     - Change
     - Figures (normal mode unless named)
     - Run
   * - 0
     - the drawn block as it was: second pair 8/0.5 um (units of two 2 um fingers), first-stage
       segments 15.5 and 11.5 um, second-stage segments 26.5 um
     - stage_tau 2.52 (first stage) and 2.54 ns (second) at ss_hot, 2.56 ns at ss_cold; gain
       20.9 (ss_cold) to 36.0 (ff_cold), 10.3 at ff_hot_low with 0.10 V on the second pair; fast
       gain 21.0 (ss_cold) to 32.8 (ff_cold), 21.8 at ff_hot_low. Missed
     - ``signoff sim signoff/sar10.toml comp_noise`` at the four corners,
       ``signoff sim crossings/sar10_crossings.toml comp_noise --corner ff_hot_low``
   * - 1
     - second pair halved to 4/0.5 um (1 um fingers)
     - first-stage time constant 1.74 ns at ss_hot; gain 18.4 at ss_cold, 14.2 at ff_hot_low
       (0.15 V on the second pair); fast gain 16.8 at ss_cold. Missed
     - scratch copy, five corners
   * - 2
     - as 1, with the three normal-mode segments of the first stage at 16.5 um and of the second
       stage at 25.3 um
     - stage_tau 2.35 ns at ss_hot (first stage); gain 22.6 to 38.8, 29.5 at ff_hot_low (0.21 V);
       fast gain 16.8 at ss_cold. Missed
     - scratch copy, five corners
   * - 3
     - as 2, with the fast-mode segments at 20 um (first stage) and 28 um (second stage) and the
       first stage's other three at 15 um
     - stage_tau up to 2.31 ns; gain 22.9 to 39.2; fast gain 21.8 at ss_cold. Missed (fast gain)
     - scratch copy, five corners
   * - 4
     - as 3, with the first pair at 24 um, or the second pair at 0.8 um fingers
     - gain 21.9 at ss_cold (first pair at 24 um), fast gain 21.3 at ss_cold (0.8 um fingers).
       Missed
     - scratch copy, five corners
   * - 5
     - second pair 4/0.5 um; first stage 21 um fast-mode segment and three of 14.5 um; second stage
       28.5 um fast-mode segment and three of 24.8 um
     - stage_tau up to 2.28 ns (ss_hot); gain 22.6 to 38.7, 28.9 at ff_hot_low; fast gain 23.0 to
       35.0. Met
     - scratch copy, five corners
   * - 6
     - the sizes of attempt 5 in the schematic and the drawing, the output lines of the second
       pair moved onto the narrower drains
     - stage_tau 1.58 to 2.22 ns (second stage at ss_hot), 1.74 ns at ff_hot_low; gain 22.6
       (ss_cold) to 38.7 (ff_cold), 28.9 at ff_hot_low with 0.21 V on the second pair; fast gain
       23.0 (ss_cold) to 35.0 (ff_cold), 24.7 at ff_hot_low. Met
     - ``signoff sim signoff/sar10.toml comp_noise`` at each corner and with
       ``--corner ff_cold --at temp=125,vdd=1.62``, drawn blocks extracted

Each stage's gain is (gm/Id) times its drop and its time constant is its load times its node
capacitance, so at a fixed current only less capacitance buys gain without a longer time
constant. The second pair's gate and Miller capacitance were about half of the 90 fF on each
first-stage node. Halving that pair freed the first stage to take a larger drop, which lowers
the second pair's tail and gives it its headroom back, while the second stage's shorter
normal-mode segments keep its time constant. The fast mode runs the second pair at four times the
current density, where its gain follows the pair's width more closely, so the fast-mode segments
were lengthened to hold the fast gain.

The other rows that the preamplifier bears on were rerun on the drawing of attempt 6 and are met:
supply power 76.9 uW at tt against the 80 uW goal (``signoff sim signoff/sar10.toml power --corner
tt``), comp_offset -6.26 to +5.62 mV on the drawn preamplifier alone (``signoff run
signoff/preamp.toml``, 30 samples at tt, with DRC, LVS and the LEF check) and -6.69 to +6.34 mV
with all four blocks drawn, comp_delay 1.01 ns at ss_hot and ss_cold, comp_noise 170 to 256 uV
rms, recovery_codes and dc_codes exact at ss_cold and ff_cold, and the model at ss_hot (DNL
0.197 LSB, SNDR 59.89 dB).

The drawn converter
-------------------

The figures above have the latch against the preamplifier's output taps, with no wire between
them. In the drawn converter the latch sits below the preamplifier and its inputs are reached by
two met4 lines of about 45 um from the output tracks. Their wiring outside both blocks' own
extractions was read from ``signoff extract signoff/converter.toml sar10`` through
scripts/converter_wiring.py, and comp_noise now carries it on its outputs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 48 16

   * - Attempt
     - Change
     - Figures (normal mode)
     - Run
   * - 7
     - the lines as first drawn, 0.6 um apart beside the axis: 6.5 fF to ground on each output
       as the wiring script lumps it, of which about 3.9 fF is the two lines' coupling to each
       other
     - stage_tau 2.88 ns (ss_hot) and 2.82 ns (ss_cold) with 6.5 fF to ground on each output.
       Missed
     - ``signoff sim signoff/sar10.toml comp_noise --corner ss_hot,ss_cold``
   * - 8
     - each line run from its own output label, 5.8 um apart, closing in to the latch inputs
       only in the gap above the latch: 3.1 and 3.0 fF to ground and 0.95 fF between them
     - stage_tau 2.63 ns at ss_hot with 4.1 fF to ground on each output. Missed
     - ``signoff sim signoff/sar10.toml comp_noise`` at the four corners
   * - 9
     - as 8, and the second stage's three normal-mode segments shortened from 24.8 to 22.4 um
       (the fast-mode segment unchanged), with the coupling between the lines kept apart in the
       testbench
     - stage_tau 1.86 to 2.57 ns (ss_hot); gain 22.6 (ss_cold) to 31.7, 29.0 at ff_hot_low; fast
       gain 24.3 to 31.1. Met, but stage_tau keeps 1.3 % of margin, not 10 %
     - ``signoff sim signoff/sar10.toml comp_noise`` at the four corners and at ff_cold with
       ``--at temp=125,vdd=1.62``

A time constant 10 % inside 2.6 ns with the drawn lines would need the second stage's load
another 9 % lower, which takes the gain at ss_cold below 22, the other 10 % margin. Both margins
together need less capacitance on the output node: a latch placed against the output tracks
inside the preamplifier's outline, or output tracks at the preamplifier's edge.
