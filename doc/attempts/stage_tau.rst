stage_tau with the drawn blocks
===============================

The project's own row stage_tau (comp_noise.stage_tau_ns, at most 2.6 ns at every corner) was
met on the schematics (1.72 to 2.47 ns) and missed when the preamplifier and the latch were first
drawn. Each attempt below names its change, the figure it gave and the run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
     - Run
   * - 0
     - first drawing of the preamplifier, latch on its schematic
     - 3.08 ns (first stage) and 2.69 ns (second stage) at ss_hot, missed
     - ``signoff sim`` of comp_noise at ss_hot on a scratch copy of signoff/sar10.toml with the
       preamplifier's layout key
   * - 1
     - second-stage units with a shared drain, the first stage's three normal-mode load segments
       from 15.5 to 11.5 um in the schematic and the layout
     - 2.54 ns at ss_hot with the latch on its schematic, met; 3.16 to 3.61 ns (second stage,
       worst at ss_cold) once the first drawn latch was added, missed
     - the same scratch run; then ``signoff run signoff/sar10.toml`` with all four blocks drawn
   * - 2
     - latch redrawn in shared rows (9.6 to 2.3 fF of wiring on each input), the preamplifier's
       output tracks parted by a vdd track
     - 2.72 ns at ss_cold (second stage), missed
     - ``signoff sim signoff/sar10.toml comp_noise``
   * - 3
     - latch input pair from 4/0.15 to 2/0.15 um, drawn as two 1 um halves
     - 1.88 to 2.56 ns (second stage at ss_cold), met
     - ``signoff run signoff/sar10.toml``

The row is met with 0.04 ns to spare. The second stage's normal-mode load is about 110 kohm, so
each fF on outp or outn moves its time constant by about 0.13 ns at ss_cold.
