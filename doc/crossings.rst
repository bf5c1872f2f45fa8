Crossings
=========

The sign-off corners pair slow devices with high resistors and capacitors at low supply, and fast
devices with low ones at high supply. The specification's ranges also allow the crossings below,
and each block's shortest testbench is run once at every one of them. Slow and cold (ss_cold) is
already a sign-off corner. The crossings are kept in crossings/sar10_crossings.toml, outside
signoff/, so CI never runs them. The references are 1.4 and 0.4 V throughout.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 46

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_hot_rc_low
     - ss
     - 1.62 V
     - 125 C
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_cold_rc_high
     - ff
     - 1.98 V
     - -40 C
     - high

Running
-------

``make crossings`` builds the logic and then runs every testbench at every crossing, one
simulation at a time, in about 20 minutes of one core. Each run writes
build/crossings/BENCH.CROSSING.log. One run is repeated with::

   signoff sim crossings/sar10_crossings.toml BENCH --corner CROSSING -j 1

The configuration includes the locked limits, so each row of the specification is judged at the
crossing named on the command line.

Results
-------

Every figure below comes from ``make crossings`` on this revision, with the four drawn blocks
(cdac, preamplifier, latch and switch unit) extracted as in signoff/sar10.toml, the bias and the
top level on their schematics, the preamplifier in its normal mode and the bias with its
power-down switches. No row of the specification was missed at any crossing, and dc_codes
converted all eight codes exactly at every one. The preamplifier's normal-mode gain at ff_hot_low
is below the project's own bound, as described after the table.

.. list-table::
   :header-rows: 1
   :widths: 14 22 12 13 13 13 13

   * - Block
     - Figure (testbench)
     - Limit
     - ff_hot_low
     - ss_hot_rc_low
     - ss_cold_rc_low
     - ff_cold_rc_high
   * - bias
     - settle_us (bias_startup), after a supply ramp
     - 10 us
     - 1.34
     - 1.69
     - 1.80
     - 1.21
   * - bias
     - settle_pd_us (bias_startup), after pd falls
     -
     - 0.056
     - 0.054
     - 0.064
     - 0.073
   * - bias
     - bias_ua (bias_startup), vbn leg
     -
     - 4.11
     - 4.03
     - 2.69
     - 2.16
   * - tgate
     - tau_090_ns (sampling)
     - 7 ns
     - 1.74
     - 2.34
     - 3.05
     - 1.63
   * - tgate
     - spread_ns (sampling)
     - 5 ns
     - 0.29
     - 0.64
     - 1.57
     - 0.04
   * - preamp, strongarm
     - decision_ns (comp_delay)
     - 30 ns
     - 1.12
     - 1.08
     - 1.02
     - 0.35
   * - preamp, strongarm
     - input_noise_uv (comp_noise), normal mode
     - 400 uV
     - 277
     - 248
     - 196
     - 158
   * - preamp
     - stage_tau_ns (comp_noise), normal mode
     - 2.6 ns
     - 2.11
     - 1.90
     - 1.87
     - 2.52
   * - preamp
     - preamp_gain (comp_noise), normal mode
     - 20 to 60
     - 10.3
     - 24.0
     - 21.2
     - 36.8
   * - preamp
     - preamp_gain_fast (comp_noise)
     - 20 to 40
     - 21.8
     - 23.3
     - 21.2
     - 34.3
   * - converter
     - max_error_lsb (dc_codes), normal mode
     - 1 LSB
     - 0
     - 0
     - 0
     - 0

In dc_codes all eight codes (4, 1020, 161, 862, 302, 701, 509 and 514) were exact at every
crossing. The start-up branch of the bias ended below 0.001 nA in every bias_startup run. The
comp_noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.

At ff_hot_low the normal-mode gain of the preamplifier is 10.3, against the 20 to 60 that
signoff/sar10.toml holds at the four sign-off corners (this configuration holds only the
specification's rows). The bias there runs 45 % above its typical current, and an operating
point of the same comp_noise run reads the second stage's outputs at 0.81 V and its tail at
0.71 V, so the second pair works with 0.10 V across it, at the edge of saturation with its body
effect. The first stage's output sits at 1.44 V. The previous revision, with 15.5 um
normal-mode segments in the first stage and only the cdac drawn, read a gain of 27.2 at this
crossing. Its larger first-stage drop held that node lower, but no run has separated that change
from the drawn blocks. The converter still converts exactly at ff_hot_low, and the fast mode keeps
a gain of 21.8. This is an open weakness of the normal mode at fast, hot, low-supply conditions,
not yet designed out.
