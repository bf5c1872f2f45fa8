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
simulation at a time, in about 16 minutes of one core. Each run writes
build/crossings/BENCH.CROSSING.log. One run is repeated with::

   signoff sim crossings/sar10_crossings.toml BENCH --corner CROSSING -j 1

The configuration includes the locked limits, so each row of the specification is judged at the
crossing named on the command line.

Results
-------

Every figure below comes from the schematic (the cdac schematic without wire loads, the other
blocks with their estimated wire loads), run by ``make crossings`` on this revision, with the
preamplifier in its normal mode and the bias with its power-down switches. No block stopped
working and no row was missed at any crossing.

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
     - 0.061
     - 0.052
     - 0.054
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
     - 1.53
     - 1.98
     - 2.68
     - 1.47
   * - tgate
     - spread_ns (sampling)
     - 5 ns
     - 0.23
     - 0.51
     - 1.37
     - 0.05
   * - preamp, strongarm
     - decision_ns (comp_delay)
     - 30 ns
     - 0.45
     - 0.67
     - 0.42
     - 0.18
   * - preamp, strongarm
     - input_noise_uv (comp_noise), normal mode
     - 400 uV
     - 271
     - 278
     - 217
     - 198
   * - preamp
     - stage_tau_ns (comp_noise), normal mode
     - 2.6 ns
     - 2.08
     - 1.84
     - 1.58
     - 2.31
   * - preamp
     - preamp_gain (comp_noise), normal mode
     - 20 to 60
     - 27.2
     - 32.0
     - 30.0
     - 38.4
   * - preamp
     - preamp_gain_fast (comp_noise)
     - 20 to 40
     - 23.0
     - 24.8
     - 24.6
     - 30.1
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
