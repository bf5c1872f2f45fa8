Drawn cdac core
===============

.. image:: plots/cdac_layout.png
   :width: 60 %

The drawn core is one side of the split DAC: 31 MSB units, the termination unit, 31 LSB units,
the bridge Cb, 46 grounded dummies and the 22 driver devices. Its GDS (top cell ``cdac``) is
written by ``layout/cdac.py`` from kit devices that Magic's own generators draw in batch
(``layout/cdac_devices.tcl``). ``make gds`` runs both, and ``make layout-plot`` redraws the picture
above from the GDS. The schematic in ``spice/cdac.spice`` holds the same devices, and LVS
matches the two.

Floorplan
---------

Capacitors sit on a grid of 10 columns and 11 rows at 11.2 x 11.3 um. The core is
112.8 x 154.5 um (0.0175 mm2).

.. list-table::
   :header-rows: 1

   * - Rows (from the top edge)
     - Content
   * - 0
     - dummy ring, X leaves upwards on met5 over it
   * - 1 to 4, columns 1 to 8
     - MSB field: bit 9 on both diagonals, bits 8, 7 and 6 point-symmetric about the centre,
       bit 5 and the termination unit
   * - 5
     - fence of dummies, under which the MSB tracks turn out to the ring columns
   * - 6 to 9, columns 1 to 8
     - LSB group in the same pattern, with Cb in row 6 next to the fence
   * - 10
     - dummy ring, Y leaves on met5 at the right edge of row 9
   * - below the ring
     - bottom-plate bus (met3), then the drivers, the supply rails and the gate pins

Columns 0 and 9 are dummies too. Every unit is an 8 x 8 um cap_mim_m3_1 with its own instance.

Routing and shielding
---------------------

Each unit brings its met3 plate down to a met2 track under its own column through a tab outside
the MIM. Tracks run under the plates of other units, which screen them from the top plates.
MSB tracks end under the fence and continue down the ring columns, so no MSB route passes the
LSB group. Over the MSB field, the fence and the ring a met4 shield tied to vss covers every
channel, 0.5 um clear of the X plates. The LSB group has no shield, because its channels hold
LSB routes only and the shield raised Cpy above 80 fF. The shield is kept round Cb, whose top
plate is X, 2 um clear of the Y plates next to it.

X is a met5 mesh: one strap on each MSB row and one on each MSB column, so that every MSB unit is
crossed alike on all four sides. The column strap above Cb runs on over the fence to reach it.
Y has one met5 strap on each LSB column and one along row 9. X and Y metal do not face each
other. The bridge's met3 plate (Y) is taken up to the Y strap through a pad beside Cb's tab.

Bridge
------

Magic's extraction gives every MIM about 6.0 fF of top-to-bottom wiring capacitance in
addition to its area capacitance. Cb carries the same amount, so the extracted X-to-Y
capacitance is 6.3 fF, of which only about 0.3 fF lies outside Cb's own cell. The MIM of Cb
therefore takes only what is left of Cpy/31 after that, and its side is set with the
cdac_weights testbench on the extracted core to 8.03 um. A change of 0.01 um moves the 32-code
step by about 0.07 LSB.

Results
-------

Figures from the extracted layout (``signoff run -j 2 signoff/cdac.toml``, and
``signoff sim signoff/cdac.toml cdac_weights`` at each corner):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - DRC (KLayout and Magic), LVS
     - clean, match
   * - Cpy (Y to AC ground, reset switch junction of the testbench included)
     - 39.6 fF
   * - Cxy (X to Y outside the MIM of Cb)
     - 6.3 fF
   * - Cpx (X to vss)
     - 200 fF
   * - core_dnl at tt, ss_hot, ss_cold, ff_cold
     - 0.021, 0.041, 0.042, 0.021 LSB (limit 0.1)
