CI time
=======

The budget is 30 minutes of ``.ci/run`` on a clean clone with 8 cores, with every configuration
and no row or corner dropped. The revision with four drawn blocks took 19.2 minutes. This
revision adds the bias and converter configurations, the power-up case at the start of pd_wake,
a planted fault that reruns the model at every corner, and a wake-up count of 48 clock edges
after every reset, which each code testbench now runs before its first conversion.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Attempt
     - Change
     - Figure
     - Run
   * - 1
     - The first 44 edges of the count after each testbench's reset come from a 100 MHz burst
       in benches/supplies.spice (and pd_current), so the count adds 0.44 us to each run in
       place of 3.2 us at 14 MHz and 1.6 us at 28 MHz. The power testbench simulates 3.68 us in
       place of 6.35 us.
     - 33.5 minutes wall: 26.3 minutes for the converter's rows (1,577 s, about 171 CPU-minutes
       of simulation, the power testbench 17 minutes of one core under load) and 6.5 minutes for
       its five planted faults, with the six block configurations beside them on two cores.
       Missed.
     - ``.ci/run`` on a clean clone of 0500509, empty HOME, CI=true

The converter's rows alone took about 171 CPU-minutes (the sum of their run times), so the run is
bound by processor time over 8 cores rather than by its longest testbench. The
largest remaining items are pd_wake (eight runs of 4 to 5 minutes, the power-up case added about
40 % to each), cm_codes (four runs of 6 to 8 minutes), the power testbenches with the logic as
transistors, and the drawn converter's dc_codes at four corners. The planted faults run after
the rows with few processes busy, because the bridge fault extracts the rebuilt core before the
model runs.
