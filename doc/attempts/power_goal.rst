Normal-mode power with the drawn blocks
=======================================

The project's goal on the normal-mode supply power (power.supply_uw at tt, at most 80 uW) read
75.8 uW with only the cdac drawn and was missed when the first drawn latch joined it. Each
attempt below names its change, the figure it gave and the run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
     - Run
   * - 0
     - first drawn latch (192 fF of wiring, a guard ring round every device) and the drawn switch
       unit, preamplifier on its schematic
     - 80.6 uW, missed
     - ``signoff sim signoff/sar10.toml power --corner tt``
   * - 1
     - latch redrawn in shared rows with short met2 lines (53 fF of wiring), all four blocks
       drawn
     - 77.2 uW, met
     - ``signoff sim signoff/sar10.toml power --corner tt``
   * - 2
     - latch input pair from 4/0.15 to 2/0.15 um
     - 77.0 uW, met
     - ``signoff run signoff/sar10.toml``
