# sar10

sar10 is a 10-bit, 1 MS/s, fully differential charge-redistribution SAR ADC in SKY130 for one
channel of a silicon drift detector read-out. It converts the 240 samples of one anode's analogue
memory in 240 us. The DAC is a capacitive-only split array: each side holds two 5-bit binary
sub-arrays of cap_mim_m3_1 units joined by a bridge capacitor. The converter runs from one
1.62 to 1.98 V supply over -40 to 125 C on 1.8 V devices, with external references of 0.4 and
1.4 V (2 V differential full scale, 1 LSB = 1.953 mV) and a 14 MHz clock (14 cycles a conversion).

```
 vinp ──[tgate x10]── MSB bottom plates ┐               ┌─[tgate x2]── vcm, X_p to X_n [tgate x4]
                      cdac (P) ── X_p ──┼───────────────┤
 vrefp, vrefn ──► drivers ◄── gates     │  Y_p ─[nfet]── vrefn
                      cdac (N) ── X_n ──┘  Y_n ─[pfet]── vrefp
 vinn ──[tgate x10]── MSB bottom plates     X_p, X_n ── preamp ── strongarm ── comp ──┐
 bias (beta multiplier, start-up, vcm divider) ── vbn ── preamp                        │
 clk, rst_n ──► sar_logic (SystemVerilog, sky130_fd_sc_hd) ◄───────────────────────────┘
                └──► sky130_fd_sc_hd buffers ──► driver gates, switch phases, latch clock
```

## Results

Figures from `signoff sim signoff/sar10.toml BENCH --corner CORNER` on the schematic (the
transistor netlists of spice/ with estimated wire loads, logic in d_cosim unless noted). The full
`signoff run` in CI repeats every row at its corners.

| Row | Limit | Figure | Corners | From |
|---|---|---|---|---|
| convert | at most 1 LSB | 0.33 LSB | tt | schematic |
| dc_codes | at most 1 LSB | 0 LSB (all eight codes exact) | tt, ss_hot, ss_cold, ff_cold | schematic; the extracted core is not drawn yet |
| fast_codes (stretch) | at most 1 LSB | 0 LSB (all eight codes exact) | tt, ss_hot, ss_cold | schematic |
| power | at most 400 uW | 200 uW (codes 4, 1020, 161 and 862 exact) | tt | schematic, logic as kit-cell transistors |
| reference_charge (reported) | none | 7.9 pC a conversion from VREFP (7.9 pC into VREFN) | tt | schematic |
| bias_startup | at most 10 us | 1.2 to 1.8 us | tt, ss_hot, ss_cold, ff_cold | schematic |
| comp_delay | at most 30 ns | 0.36 ns | ss_hot, ss_cold | schematic |
| comp_offset | mean plus and minus 3 sigma within 10 mV | -3.85 to +3.49 mV (sigma 1.22 mV) | tt, 30 samples | schematic |
| comp_noise | at most 400 uV rms | 184 to 249 uV rms, an estimate from .noise | tt, ss_hot, ss_cold, ff_cold | schematic |
| dnl, missing_codes, sndr, agreement | 0.6 LSB, 0, 56 dB, 1 LSB | not built | | model (pending) |
| logic_bench, logic_reset, setup_slack, hold_slack, route_violations | 0, 0, 0 ns, 0 ns, 0 | not built | | logic (pending) |

The sampling testbench has no row. It gives the input time constant with the source, the input
switch and half the top-plate short: at most 1.94 ns at mid-scale (ss_cold), with a spread
2 tau(0.9 V) - tau(0.45 V) - tau(1.35 V) of 0.17 ns at tt, 0.40 ns at ss_hot, 1.05 ns at ss_cold
and 0.04 ns at ff_cold. The convert testbench keeps Y_p within 0.37 to 1.33 V and Y_n within
0.46 to 1.43 V at tt. Open items are listed in signoff/pending.

## Use

Two commands do the whole set-up on a fresh machine of this project's kind (Debian, with the
tools listed below on the image) and run:

| Command | What it does |
|---|---|
| `make convert` | builds the logic, then runs the convert testbench at the typical corner and prints the codes |
| `make test` | builds everything from source, runs pytest, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

`.ci/run` installs the Debian packages that these need and then calls `make test`. The power
testbench is the longest run, about 14 minutes of one core, because the synthesised logic runs
as 2,000 kit-cell transistors. The convert testbench takes under 3 minutes.

Required tools: signoff (the project's sign-off), ngspice 45 with XSPICE and `vlnggen`,
Verilator, Yosys with read_slang, GNU make, g++, Python 3 with venv, and the sky130A PDK under
`$PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its
reason.

## Interface

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, 0.4 to 1.4 V a side around 0.9 V |
| vrefp, vrefn | in | references, 1.4 V and 0.4 V |
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | in | 14 MHz conversion clock (28 MHz for 2 MS/s) |
| rst_n | in | asynchronous reset, active low; the converter tracks while it is asserted |
| data[9:0] | out | code, updated at the rising edge that starts cycle 0 |
| valid | out | high for cycle 0 after each conversion |

The input is sampled at the rising edge that starts cycle 3, when the top-plate switches open.
The input must hold its value until the input switches have opened after the falling edge of
cycle 3, because the bottom plates still follow the input until then and a step there moves the
floating top plates beyond the switch wells. An analogue memory that feeds the converter must
advance after that edge (the dc_codes testbench steps its input 5 ns after it).

More detail is in doc/: the design (doc/design.rst), the review of the plan
(doc/design_review.rst) and the design failures met so far (doc/failures.rst).
