Capacitor model
===============

The capacitor part of the converter model (model/capacitors.py) turns the simulated bit
weights of one cdac into the converter's DNL, its 32-code steps and its missing codes, with the
MIM mismatch of the SKY130 combined device models drawn on every unit. The same code serves the
cdac_weights testbench of the drawn core and the model bench of the converter.

Bit weights
-----------

benches/cdac_weights.sp holds the top plate X of one cdac at VCM (0.9 V through 10 ohm) and
steps each bit alone from VREFN to VREFP, with Y floating and loaded by the off Y reset switch
as in a conversion. A bit's weight is the charge that flows into X, the integral of the VCM
source current over a 50 ns window after the step. Holding X does not change the ratios of the
weights, because the weights of a linear capacitor network at a floating node are its
short-circuit charges over one common capacitance. Every charge is taken on the up step and on
the down step and averaged, so that leakage into the floating Y cancels.

A second copy of the cdac holds Y by a source. A step of Y gives Cb + Cxy (charge into X) and
the total capacitance on Y (charge from the Y source), and a step of each LSB bit gives that
bit's own capacitance. A lone cap_mim_m3_1 of the bridge's size gives the MIM alone. From these:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - Cxy
     - X-to-Y coupling less the lone bridge MIM
   * - Cpy
     - total on Y less Cb + Cxy and the LSB units' own capacitances
   * - weight error
     - bit weight in LSB of the side's sampled total (MSB bits and termination unit) less
       its ideal (512 to 1 for bits 9 to 0, 32 for the termination unit)

Each side's threshold for code D is u(D) = sum of D_k w_k over the sampled total, because the
input is sampled on the MSB units and the termination unit only. The converter's threshold is
the mean of the P and N thresholds, each side normalised by its own total. The DNL of codes 1
to 1022 is taken against the endpoint LSB. These thresholds are the SAR's transition levels as
long as every code is wider than zero. The 32-code step is the DNL of the last code below each
multiple of 32.

ngspice restarts its integration with backward Euler at every source breakpoint, and there
the integral of the source current no longer equals the charge. The testbench therefore uses a
10 ps time step. On the schematic the MSB weights then agree with their unit counts within
0.001 LSB.

Mismatch
--------

Every cap_mim_m3_1 instance gets its own draw of sigma(dC/C) = sw_mm_cmim / sqrt(Wc Lc), with
sw_mm_cmim = 0.47 %·um from CBCM data and Wc = W + sw_cap_mim_dw (SKY130 combined device
models, global model parameters and continuous capacitor models, MIM capacitor). The draw
scales the MIM alone. It is added to the measured bit capacitances as a change of MIM
capacitance, because the extracted fringe and wiring in those capacitances do not move with
it. The cap corner of a run is found from the lone reference MIM.

.. list-table::
   :header-rows: 1

   * - Cap corner
     - sw_cap_mim_ca
     - sw_cap_mim_dw
     - 8 x 8 um unit
     - sigma(dC/C)
   * - low (ff_cold)
     - 1.78 fF/um2
     - 0.055 um
     - 115.5 fF
     - 0.0583 %
   * - nominal (tt)
     - 2.00 fF/um2
     - 0.150 um
     - 132.8 fF
     - 0.0577 %
   * - high (ss_hot, ss_cold)
     - 2.23 fF/um2
     - 0.245 um
     - 151.6 fF
     - 0.0570 %

The Monte Carlo draws both arrays independently (63 units and the bridge each), 3,000 draws
with seed 1. dnl_lsb is the mean plus three sigma, over the draws, of a draw's largest |DNL|.
A code is missing when its width at mean minus three sigma is zero or less.

The 32-code step drifts over the cap corners because the MIMs move while Cpy, Cxy and the
fringe do not. step32_drift_lsb is the largest change of the worst 32-code step when every MIM
of the run moves to one of the other two cap corners.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed by
     - Meaning
   * - dnl_lsb
     - cdac_weights
     - largest |DNL| of one side from its weights, no mismatch (core_dnl)
   * - step32_lsb
     - cdac_weights, model
     - 32-code step of largest magnitude, with its sign, no mismatch
   * - weight_error_b9_lsb to weight_error_b0_lsb, weight_error_bt_lsb
     - cdac_weights
     - each bit's weight error
   * - cxy_ff, cpy_ff
     - cdac_weights, model
     - Cxy and Cpy
   * - dnl_lsb
     - model
     - converter DNL at mean plus three sigma of mismatch (rows dnl and dnl_stretch)
   * - missing_codes
     - model
     - missing codes at mean plus three sigma (row missing_codes)
   * - dnl_worst_code_lsb
     - model
     - largest |mean| plus three sigma of a single code's DNL
   * - step32_drift_lsb
     - model
     - change of the 32-code step over the cap corners
   * - dnl_older_models_lsb
     - model
     - dnl_lsb with the older ngspice models' 2.8 %·um
   * - unit_parasitic_ff
     - model
     - a unit's measured capacitance less its MIM

Results
-------

Run with ``signoff sim signoff/sar10.toml model`` at each corner on the extracted core (the
layout key of cdac in signoff/sar10.toml), 3,000 draws with seed 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - cpy_ff
     - cxy_ff
     - step32_lsb
     - step32_drift_lsb
     - dnl_lsb
     - dnl_worst_code_lsb
     - missing_codes
     - dnl_older_models_lsb
   * - tt
     - 39.6
     - 6.33
     - -0.021
     - 0.045
     - 0.183
     - 0.224
     - 0
     - 1.07
   * - ss_hot
     - 39.7
     - 6.33
     - -0.041
     - 0.067
     - 0.197
     - 0.244
     - 0
     - 1.06
   * - ss_cold
     - 39.7
     - 6.33
     - -0.042
     - 0.067
     - 0.197
     - 0.244
     - 0
     - 1.06
   * - ff_cold
     - 39.4
     - 6.33
     - 0.021
     - -0.067
     - 0.181
     - 0.226
     - 0
     - 1.07

Cxy is mostly the fringe of Cb's own cell (the drawn core's notes, doc/cdac_layout.rst), which
the bridge size already allows for.

At the older models' 2.8 %·um the same array reads about 1.07 LSB with one missing code at
mean plus three sigma, six times the mismatch part of the combined models' figure. The
combined models are the ones that every run simulates.
