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

The figures below come from runs with the drawn blocks extracted, the top level on its schematic,
the preamplifier in its normal mode and the bias with its power-down switches. The bias rows come
from ``make crossings`` before the preamplifier was redrawn for its headroom at ff_hot_low, with
the bias then on its schematic. comp_delay and comp_noise come from ``signoff sim`` runs at each
crossing on the redrawn preamplifier, and sampling and dc_codes from ``signoff sim`` runs of
crossings/sar10_crossings.toml at each crossing with the top-plate switch unit xswitch and the
drawn bias. No row of the specification was missed at any crossing, and dc_codes converted all
eight codes exactly at every one.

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
   * - tgate, xswitch
     - tau_090_ns (sampling)
     - 7 ns
     - 1.68
     - 2.21
     - 3.26
     - 1.50
   * - tgate, xswitch
     - spread_ns (sampling)
     - 5 ns
     - 0.29
     - 0.65
     - 1.56
     - 0.04
   * - xswitch
     - x_common_tau_ns (sampling)
     -
     - 1.79
     - 2.81
     - 9.57
     - 1.01
   * - preamp, strongarm
     - decision_ns (comp_delay)
     - 30 ns
     - 0.99
     - 1.05
     - 1.00
     - 0.34
   * - preamp, strongarm
     - input_noise_uv (comp_noise), normal mode
     - 400 uV
     - 242
     - 260
     - 205
     - 166
   * - preamp
     - stage_tau_ns (comp_noise), normal mode
     - 2.6 ns
     - 1.74
     - 1.61
     - 1.58
     - 2.16
   * - preamp
     - preamp_gain (comp_noise), normal mode
     - 20 to 60
     - 28.9
     - 26.4
     - 22.6
     - 40.1
   * - preamp
     - preamp_gain_fast (comp_noise)
     - 20 to 40
     - 24.7
     - 23.3
     - 22.3
     - 37.9
   * - converter
     - max_error_lsb (dc_codes), normal mode
     - 1 LSB
     - 0
     - 0
     - 0
     - 0
   * - converter
     - max_error_lsb (end_codes), input common mode 0.8, 0.9 and 1.0 V, whole converter extracted
     - 1 LSB
     - 0, 0 and 0
     -
     -
     -

The sampling and dc_codes figures come from ``signoff sim`` runs of both testbenches at the four
crossings with the top-plate switch unit xswitch, and the end_codes figures from the row
end_codes_hot_low of signoff/converter.toml (at ff_cold with ``at = {temp = [125], vdd = 1.62}``),
which runs the whole converter extracted. In dc_codes all eight codes (4, 1020, 161, 862, 302,
701, 509 and 514) were exact at every crossing, and in end_codes all eight (2, 95, 383, 511, 512,
767, 895 and 1021, so that both ends come after several conversions) at each input common mode. The start-up branch of the bias ended below 0.001 nA in every bias_startup run. The
comp_noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.

At ff_hot_low the bias runs about 50 % above its typical current, which raises both stages'
drops, and the second pair's gate-source voltage is at its lowest. Before the redrawing the
second pair had 0.10 V from drain to source there and the normal-mode gain was 10.3. With the
second pair at 4/0.5 um and the first stage taking a larger drop (doc/attempts/preamp_headroom.rst),
the pair keeps 0.21 V (an operating point from a copy of comp_noise that prints it) and the gain
is 28.9, which the row preamp_gain_hot_low of
signoff/sar10.toml now holds (at ff_cold with ``at = {temp = [125], vdd = 1.62}``, the same
conditions). The figures of that run equal those of this configuration's ff_hot_low to the last
digit printed.

The fast-mode gain at ff_cold_rc_high, 37.9, is inside the project's bound of 40 but not 10 %
inside it. The fast-mode gain spreads by a factor of 1.70 from ss_cold_rc_low to ff_cold_rc_high,
more than the factor of 1.64 that a 10 % margin at both ends of 20 to 40 allows.
