Converter model
===============

The converter model (model/) predicts the converter's DNL, missing codes and SNDR at one
corner from the simulated bit weights of the cdac, the comparator's noise and offset and the
input switches' tracking time constant. The model bench (``python3 -m model.bench``, bench
model in signoff/sar10.toml) lists cdac, tgate, xswitch, preamp, strongarm and bias as its
cells, so $SIGNOFF_NETLIST holds their extracted netlists. It simulates
every parameter at the run's corner, then runs the Python model on them. The capacitor part
(model/capacitors.py) also serves the cdac_weights testbench of the drawn core.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - model/capacitors.py
     - bit weights, mismatch, DNL, missing codes and 32-code steps
   * - model/comparator.py
     - comparator noise and offset
   * - model/sampling.py
     - tracking error and kT/C
   * - model/converter.py
     - the successive approximation of one converter
   * - model/measure.py
     - sine fit, SNDR, spectrum and the code-density test
   * - model/spice.py
     - the bench's ngspice runs and the figures they print
   * - model/bench.py
     - the model bench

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
bit's own capacitance. A step of X by 0.1 V in the same copy, with Y and every bottom plate
held, gives the total capacitance on X. A lone cap_mim_m3_1 of the bridge's size gives the MIM
alone. From these:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - Cxy
     - X-to-Y coupling less the lone bridge MIM
   * - Cpy
     - total on Y less Cb + Cxy and the LSB units' own capacitances
   * - C_S
     - sampled total, the sum of the MSB bits' and the termination unit's charges
   * - C_X
     - total on X with Y and every bottom plate held, as while the input is sampled
   * - Cpx
     - C_X less C_S and Cb + Cxy, the capacitance from X to ground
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
with seed 1. dnl_lsb is the mean plus three sigma, over the draws, of a draw's largest absolute DNL.
A code is missing when its width at mean minus three sigma is zero or less.

The 32-code step drifts over the cap corners because the MIMs move while Cpy, Cxy and the
fringe do not. step32_drift_lsb is the largest change of the worst 32-code step when every MIM
of the run moves to one of the other two cap corners.

Block parameters
----------------

The bench runs its decks one after another, so that it keeps one ngspice process like every
other signoff worker: benches/cdac_weights.sp, benches/comp_noise.sp, benches/comp_offset.sp and
benches/sampling.sp. The last three are run as they stand, with the run's header and netlist,
the kit's sky130_fd_sc_hd cells and spice/sar10.spice included by absolute paths, because signoff
resolves those for decks but not for a command. The comparator testbenches run the
preamplifier in the normal mode, so the model's noise and offset are the normal mode's. The
bench takes about 95 s a corner, of which cdac_weights takes about 50 s and the sampling
testbench about 25 s.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
     - Figure read
   * - bit weights, C_S, C_X
     - cdac_weights, extracted cdac
     - q_b9 to q_b0, q_bt, q_xtotal and the others in cdac_weights.txt
   * - comparator noise
     - comp_noise, .noise on the preamp with the latch in reset
     - input_noise_uv
   * - systematic offset
     - comp_offset, bisection of a DC input to 0.06 mV at the corner without mismatch
     - offset_mv
   * - offset sigma
     - comp_offset, 30 samples at tt, drawn preamplifier and latch extracted, typed in as
       OFFSET_SIGMA
     - 2.14 mV
   * - tracking time constant
     - sampling, extracted cdac
     - tau_045_ns to tau_135_ns
   * - temperature, references
     - the run's corner
     - SIGNOFF_TEMP, SIGNOFF_VREFP, SIGNOFF_VREFN

A corner run has no mismatch, so the offset sigma cannot come from the bench's own
simulations. It is the sigma of the comparator's mismatch run, which signoff runs for the
comp_offset row. A bench that fails, or a figure that is missing, garbled or printed twice with
different values, stops the model bench with a non-zero exit.

Conversion
----------

An input is a differential voltage v in V, and x = v / LSB + 512 with LSB = 2 (VREFP - VREFN)
/ 1024 is that input on the code scale, so the centre of code D lies at x = D + 0.5. For the
trial code D of each bit, from bit 9 down, the comparator sees at the top plates

.. math::

   v_c = g \, (x_s - T(D)) \, \mathrm{LSB} + n_{kTC} + n_{comp} - v_{os}, \qquad g = C_S / C_X

and keeps the trial bit when v_c > 0. T(D) is the mean of the two sides' thresholds u(D) with
every unit and bridge MIM drawn as in the mismatch part. x_s is the input held by the switches.
n_kTC is drawn once a sample, n_comp once a decision and the random part of v_os once a
converter. A noisy decision near a threshold can therefore flip, and the SAR carries on from
the wrong trial code.

``model.converter.convert(parameters, v, slope, seed)`` returns one converter's codes for an
array of inputs in V and their slopes in V/s. It draws mismatch, offset, kT/C and comparator
noise from four streams of one seed, and each of the switches mismatch, offset_draw, noise and
tracking turns off its own part without moving the other draws. With all four off and ideal
weights it is the ideal quantiser, code floor(x) within 0 to 1023. The systematic offset stays
in the parameters.

Noise
-----

The comparator's input-referred noise is an estimate from .noise, because ngspice has no
periodic noise analysis. benches/comp_noise.sp integrates the output noise of the preamp, with
the latch in reset as its load and a noiseless DAC-like source, from 1 kHz to 10 GHz and divides
it by the preamp's gain. The model draws it afresh for every decision as a Gaussian of that rms.
The latch's own noise is left out.

The top plates are released with the whole of C_X on them, so each side samples kT/C noise and
the differential rms at the comparator is

.. math::

   \sigma_{kTC} = \sqrt{2 k T / C_X}

with T the corner's temperature. Both noises and the offset are referred to the input by 1/g.
The model bench at tt on the extracted core gives C_X = 4.79 pF (C_S 4.44 pF and Cpx 0.20 pF)
and g = 0.929.

The offset is the systematic offset at the corner plus a Gaussian draw with the mismatch run's
sigma. It only shifts the transitions, so it changes the SNDR by clipping alone.

Distortion
----------

While it tracks, each side's bottom plates follow its input through a first-order RC whose
time constant tau(v) depends on the input level v. The value held at the sampling edge lags by
tau, so each side's error is

.. math::

   e = -\tau(v) \, \frac{dv}{dt}

and the differential error is e_P - e_N, each side with the tau of its own level. tau is
interpolated linearly between the five levels of benches/sampling.sp (0.45, 0.675, 0.9, 1.125
and 1.35 V) and held constant outside them. A constant tau only delays the sine, and a part of
tau that is odd about the common mode cancels between the sides. A part that is even makes the
third harmonic. For tau = tau_0 + k (v - VCM)^2 and a side amplitude a at angular frequency w,

.. math::

   HD3 = k a^2 w / 4

relative to the fundamental, which tests/test_converter.py checks on the converter. Settling
that is not complete at the sampling edge is not modelled, so a tau that is a large part of the
178 ns tracking time reads optimistic.

Measurements
------------

model/measure.py holds the measurements on a record of codes, and every one rejects an empty
record, a value that is not a number, a code that is not an integer or lies outside 0 to 1023,
and a record of the wrong length.

.. list-table::
   :header-rows: 1

   * - Measurement
     - Method
   * - fit_sine
     - least squares of a cos + b sin + c at a given number of cycles per record (three
       parameters), or with the frequency refined by Gauss-Newton steps (four parameters)
   * - SineFit.sndr_db
     - fitted amplitude squared over two, over the mean square of the residual
   * - spectrum
     - windowless FFT of a coherent record (cycles and length without a common factor); every
       bin but DC and the signal's is noise and distortion, and each harmonic is read at its
       aliased bin
   * - code_density
     - transition levels of a sine record from its cumulative code count,
       T(k) = C + 0.5 - A cos(pi H(k) / N), with A and C from a sine fit; DNL against the mean
       width and INL against the line through the first and last levels, end codes left out
   * - enob
     - (SNDR - 1.76) / 6.02, not referred to full scale

The known-answer tests hold an ideal 10-bit quantiser at -1 dBFS to 60.96 dB within 0.1 dB by
both the FFT and the fit. Half the amplitude must read 6 dB lower, and a doubled amplitude, a
reversed bit order, a one-sample slip or a wrong number of cycles must collapse the SNDR. A
planted DNL of +0.4 and -0.4 LSB at codes 300 and 700 must come back from the code density
within 0.05 LSB in both signs, with the INL between them.

SNDR
----

The model bench converts a -1 dBFS sine of 409 cycles in 4,096 samples at 1 MS/s (99.85 kHz,
coherent) with 32 converters, each drawn from seed (1, n) for n = 1 to 32. Every draw holds its
own mismatch of both arrays, offset, kT/C and comparator noise, and the same tracking time
constants. sndr_db is the lowest SNDR of the 32 draws from the FFT. The worst draw is converted
again with each part switched off in turn, which shows which part dominates. Its converter also
takes a long sine record without noise for the code-density test, whose DNL must agree with the
DNL of that draw's thresholds (tests/test_converter.py holds them within 0.03 LSB).

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed by
     - Meaning
   * - dnl_lsb
     - cdac_weights
     - largest absolute DNL of one side from its weights, no mismatch (core_dnl)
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
     - largest absolute mean plus three sigma of a single code's DNL
   * - step32_drift_lsb
     - model
     - change of the 32-code step over the cap corners
   * - dnl_older_models_lsb
     - model
     - dnl_lsb with the older ngspice models' 2.8 %·um
   * - unit_parasitic_ff
     - model
     - a unit's measured capacitance less its MIM
   * - step32_worst_code
     - model
     - last code below the boundary of step32_lsb
   * - sndr_db
     - model
     - lowest SNDR of the 32 draws (row sndr)
   * - sndr_mean_db
     - model
     - mean SNDR of the 32 draws
   * - sndr_fit_db, hd3_dbc, enob
     - model
     - the worst draw's SNDR from the sine fit, its third harmonic and its ENOB
   * - sndr_without_noise_db, sndr_without_mismatch_db, sndr_without_tracking_db,
       sndr_without_offset_draw_db
     - model
     - the worst draw's SNDR with that part switched off
   * - histogram_dnl_lsb, histogram_inl_lsb
     - model
     - worst DNL and INL from the code density of the worst draw without noise, 2^20 samples
       of a -1 dBFS sine (104,729 cycles)
   * - comparator_noise_estimate_uv
     - model
     - comparator noise at its input, an estimate from .noise
   * - comparator_offset_mv, comparator_offset_sigma_mv
     - model
     - systematic offset at the corner and the sigma of its random part
   * - ktc_noise_uv
     - model
     - differential kT/C noise at the top plates
   * - input_noise_estimate_uv
     - model
     - comparator and kT/C noise together, referred to the input
   * - attenuation, cx_total_ff, cpx_ff
     - model
     - g, C_X and Cpx
   * - tau_045_ns to tau_135_ns, tau_spread_ns
     - model
     - tracking time constants and 2 tau(0.9 V) - tau(0.45 V) - tau(1.35 V)

The model bench also writes step32.txt into $SIGNOFF_DIR, with one line for each of the 31
boundaries. Each line holds the step at the run's cap corner and at the other two, the largest
change between them, and the boundary's mean plus three sigma over the 3,000 mismatch draws.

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

Cxy is mostly the fringe of Cb's own cell (the drawn core's notes, doc/layout.rst), which
the bridge size already allows for.

At the older models' 2.8 %·um the same array reads about 1.07 LSB with one missing code at
mean plus three sigma, six times the mismatch part of the combined models' figure. The
combined models are the ones that every run simulates.

The SNDR figures below come from the model bench of the ``.ci/run`` of commit 0500509 at each
corner. They are the model's, on the extracted cdac's weights and on the figures of the
comparator and sampling testbenches with the five drawn blocks extracted, with
the comparator in the normal mode. sndr_db is the worst of 32 draws, and the parts are the worst
draw's SNDR with one part switched off.

.. list-table::
   :header-rows: 1

   * - Corner
     - sndr_db
     - sndr_mean_db
     - hd3_dbc
     - enob
     - without noise
     - without tracking
     - comparator_noise_estimate_uv
     - ktc_noise_uv
     - tau_spread_ns
   * - tt
     - 60.22
     - 60.32
     - -85.2
     - 9.71
     - 60.87
     - 60.21
     - 203
     - 41.6
     - 0.33
   * - ss_hot
     - 59.98
     - 60.08
     - -86.3
     - 9.67
     - 60.92
     - 60.10
     - 242
     - 45.1
     - 0.80
   * - ss_cold
     - 60.19
     - 60.28
     - -75.7
     - 9.71
     - 60.75
     - 60.36
     - 190
     - 34.5
     - 2.00
   * - ff_cold
     - 60.38
     - 60.46
     - -86.0
     - 9.74
     - 60.92
     - 60.45
     - 172
     - 39.1
     - 0.04

Quantisation (60.96 dB alone) dominates at every corner. Noise (comparator and kT/C) costs 0.5 to
1.0 dB, and mismatch, offset and tracking cost at most 0.25 dB each. The tracking error makes the
largest third harmonic at ss_cold, where tau spreads most, and it stays below -75 dBc. The
code-density test of the worst draw reads a DNL of -0.11 (tt), -0.10 (ss_hot), -0.07 (ss_cold)
and +0.15 LSB (ff_cold), and an INL within 0.10 LSB.

Model against transistors on a sine
-----------------------------------

The model samples at the clock edge and lags the input by its tracking time constant, while the
transistors sample when the top-plate switches have opened behind their buffers. The residue
study (``make residue``: benches/residue.sp and scripts/residue.py, outside CI) converts 24
samples of a -1 dBFS 100 kHz sine on transistors with the four drawn blocks extracted and reads the
top-plate difference at the last four decisions of each conversion. With the attenuation fitted
to those decisions, they give the input that each conversion held. Against the source at the
clock edge, the held input lags by 1.51 ns at tt and 2.48 ns at ss_hot, where the model's
tracking time constant at mid-scale is 1.90 and 2.98 ns. After an offset, a gain and that
constant delay are fitted, 0.021 LSB rms (0.040 LSB at most) is left at tt and 0.035 LSB rms
(0.063 LSB at most) at ss_hot. Every decision agrees with a comparator threshold between
-0.12 and +0.14 mV at the top plates at tt, and between -0.30 and +0.34 mV at ss_hot.

A constant delay moves no figure of a long record, but it moves every sample by the delay times
the slope, and on a short coherent record that changes the quantisation error of each sample.
model/record_length.py converts coherent records without noise or mismatch at ss_hot with the
sampling instant shifted over plus and minus 1 ns (blocks of the model run at ss_hot above). The
SNDR spreads over 0.86 dB for 64 samples, 0.76 dB for 128, 0.92 dB for 256, 0.28 dB for 1,024
and 0.02 dB for the 4,096 samples of the sndr row.
A transistor record of a few hundred samples can therefore read an SNDR up to about 1 dB away
from the model's, with codes one LSB apart where the slope is steep, without any error source
between them. The model leaves out the sampling delay and the 0.035 LSB rms that the residue
study finds at ss_hot. Neither changes its SNDR by more than 0.05 dB.

