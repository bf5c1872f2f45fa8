fast_b to X in the drawn converter
==================================

The plan allows at most 0.1 fF from any gate or logic line to X. On the converter drawn with the
redrawn preamplifier, the static mode line fast_b read 0.26 fF to xp and 0.19 fF to xn, because
the shorts' met5 crossings pass over the preamplifier's fast_b line, which runs its whole length
on met4 beside the P edge. Of the figure on xp, 0.069 fF lies inside the preamplifier itself
(fast_b over its inp track, in ``build/extracted/preamp.spice``), and the preamplifier is final,
so the top level may add at most about 0.03 fF to xp. Every figure below is from the extracted
layout, read by ``make converter-wiring`` (``signoff extract signoff/converter.toml sar10`` and
``scripts/converter_wiring.py``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
     - Run
   * - 0
     - crossings on met5 over the preamplifier, xp 4 um and xn 7.2 um below the X exits
     - 0.257 fF to xp and 0.185 fF to xn, not met; straps 27.66 and 27.66 fF
     - ``make converter-wiring``
   * - 1
     - each crossing drops to met2 1.8 um outside fast_b and rises 1.05 um inside vbnf, under a
       2 um wide vss met3 plate tied to the preamplifier's vss line, with the slot's plane
       reaching up to the preamplifier between the outer stack and fast_b
     - 0.1015 fF to xp and 0.0296 fF to xn, not met; straps 28.56 and 28.21 fF
     - ``make converter-wiring``
   * - 2
     - outer stack 2.1 um outside fast_b, plate 2.6 um wide
     - 0.0958 fF to xp and 0.0236 fF to xn, met; straps 28.60 and 28.28 fF
     - ``make converter-wiring``
   * - 3
     - plate 2.9 um wide, the widest that the 3.2 um crossing pitch allows
     - 0.0947 fF to xp and 0.0225 fF to xn, met; Magic's DRC failed met4.5a at a corner of the
       hole round xp's own-line stack, where the plane left between that hole and the outer
       stack's was 2.68 um wide
     - ``make converter-wiring``, then ``signoff run signoff/converter.toml --only drc``
   * - 4
     - outer stack back at 1.8 um, its hole 1.0 um to the outer side, so that the plane between
       the two holes is 3.03 um wide; plate 2.9 um; a 0.03 um sliver of plane between two holes
       on xn's row dropped by an opening of the plane
     - 0.0984 fF to xp and 0.0262 fF to xn, met; straps 28.64 and 28.27 fF (0.37 fF apart);
       DRC in KLayout and Magic, LVS, extraction and the LEF check pass
     - ``make converter-wiring``, then ``signoff run signoff/converter.toml --only
       drc,lvs,pex,lef -j 2``

Attempt 4 is the layout. The straps grew by about 0.9 fF each, from the two via stacks and the
met2 run under the plate, and stay within their 30 fF. The outer stack cannot move further out,
because the top-plate switch column's met2 lies 0.7 um beyond it. The remaining 0.03 fF on each
crossing couples through the outer stack's met4 and met5 pads.
