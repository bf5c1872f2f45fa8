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

RESULTS_TABLE

## Use

Two commands do the whole set-up on a fresh machine of this project's kind (Debian, with the
tools listed below on the image) and run:

| Command | What it does |
|---|---|
| `make convert` | builds the logic, then runs the convert testbench at the typical corner and prints the codes |
| `make test` | builds everything from source, runs pytest, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

`.ci/run` installs the Debian packages that these need and then calls `make test`.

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
