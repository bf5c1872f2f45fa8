# sar10

sar10 is a 10-bit, 1 MS/s, fully differential charge-redistribution SAR ADC in SKY130 for one
channel of a silicon drift detector read-out. It converts the 240 samples of one anode's analogue
memory in 240 us. The DAC is a capacitive-only split array: each side holds two 5-bit binary
sub-arrays of cap_mim_m3_1 units joined by a bridge capacitor. The converter runs from one
1.62 to 1.98 V supply over -40 to 125 C on 1.8 V devices, with external references of 0.4 and
1.4 V (2 V differential full scale, 1 LSB = 1.953 mV) and a 14 MHz clock (14 cycles a conversion).
A fast mode converts at 2 MS/s from 28 MHz, and a power-down mode draws 0.010 uA from the supply
at tt between read-out bursts.

```
 vinp ──[tgate x10]── MSB bottom plates ┐               ┌─[xswitch x2]── vcm, X_p to X_n [xswitch x4]
                      cdac (P) ── X_p ──┼───────────────┤
 vrefp, vrefn ──► drivers ◄── gates     │  Y_p ─[nfet]── vrefn
                      cdac (N) ── X_n ──┘  Y_n ─[pfet]── vrefp
 vinn ──[tgate x10]── MSB bottom plates     X_p, X_n ── preamp ── strongarm ── comp ──┐
 bias (beta multiplier, start-up, vcm divider, pd) ── vbn ── preamp (fast)            │
 clk, rst_n, pd ──► sar_logic (SystemVerilog, sky130_fd_sc_hd) ◄───────────────────────┘
                └──► sky130_fd_sc_hd buffers ──► driver gates, switch phases, latch clock
```

## Results

The table is the datasheet's (doc/datasheet.rst). Every figure comes from the `.ci/run` of commit
0500509 on a clean clone (`make test`, every row at every corner), except where a row names
another run. "Extracted" means that the drawn blocks (the cdac core, the preamplifier, the
StrongARM latch, the transmission-gate switch unit, the top-plate switch unit and the bias) are
their layouts' extracted netlists (capacitance only), while the converter's top level is the schematic spice/sar10.spice
with the wire loads of the drawn converter's extraction. The last two rows simulate the whole drawn
converter extracted. The code testbenches run the logic in d_cosim, and the power, power_fast
and pd_current testbenches run it as kit-cell transistors. Every testbench runs in the normal
mode with pd low, except the fast-mode runs. The model takes its parameters from block
simulations at the same corner.

| Row | Limit | Figure | Corners | From | Testbench |
|---|---|---|---|---|---|
| convert | at most 1 LSB | 0.20 LSB, largest code error against the fitted sine | tt | extracted | convert |
| dc_codes | at most 1 LSB | 0 LSB, all eight codes exact | all four | extracted | dc_codes |
| cm_codes (project's own) | at most 1 LSB | 0 LSB at input common modes of 0.8 and 1.0 V | all four | extracted | cm_codes |
| fast_codes (stretch, 2 MS/s) | at most 1 LSB | 0 LSB, all eight codes exact in the fast mode | all four | extracted | fast_codes |
| recovery_codes (project's own) | at most 1 LSB | 0 LSB, codes 383, 767 and 895 exact in both modes | all four | extracted | recovery_codes |
| recovery_codes_exact (printed) | 0 LSB | 0 LSB | all four | extracted | recovery_codes |
| power | at most 400 uW | 75.4 uW in the normal mode | tt | extracted, logic as plain kit-cell netlists | power |
| normal-mode power (project's goal) | at most 80 uW | 75.4 uW | tt | extracted, logic as plain kit-cell netlists | power |
| power_fast (reported) | none | 208.4 uW in the fast mode at 2 MS/s | tt | extracted, logic as plain kit-cell netlists | power_fast |
| reference_charge (reported) | none | 14.2 pC a conversion from VREFP (14.4 pC into VREFN), 13.3 pC in the fast mode, the mean of the conversions of codes 1020 and 161, and it changes with the code | tt | extracted | power, power_fast |
| pd_supply (project's own) | at most 1 uA | 0.010 uA | tt | extracted, logic as transistors | pd_current |
| pd_supply_hot (reported) | none | 0.039 uA | ss_hot | extracted, logic as transistors | pd_current |
| power_up (project's own) | at most 1 LSB | 0 LSB in both modes, after a 1 us supply ramp with rst_n released 0.1 us later | all four | extracted | pd_wake |
| wake_codes (project's own) | at most 1 LSB | 0 LSB in both modes | all four | extracted | pd_wake |
| wake_time (project's own) | at most 5 us | 4.20 us at 14 MHz | all four | extracted | pd_wake |
| valid_during_pd (project's own) | 0 | 0 in both modes | all four | extracted | pd_wake |
| bias_startup | at most 10 us | 1.27 to 1.94 us after a supply ramp (ss_cold), 72 to 87 ns after pd falls | all four | extracted | bias_startup |
| comp_delay | at most 30 ns at 0.9 mV | 1.01 ns (ss_cold) and 0.94 ns (ss_hot) | ss_hot, ss_cold | extracted | comp_delay |
| comp_offset | within 10 mV at mean plus and minus 3 sigma | -6.18 to +7.21 mV | tt, 30 samples | extracted | comp_offset |
| comp_noise | at most 400 uV rms | 172 to 242 uV rms (ss_hot), an estimate from .noise | all four | extracted | comp_noise |
| stage_tau (project's own) | at most 2.6 ns | 1.86 to 2.57 ns (ss_hot), second stage, normal mode, with the drawn lines to the latch | all four | extracted | comp_noise |
| preamp_gain (project's own) | 20 to 60 | 22.6 (ss_cold) to 31.7 (ff_cold), normal mode | all four | extracted | comp_noise |
| preamp_gain_hot_low (project's own) | 20 to 60 | 29.0, normal mode | ff_cold at 125 C and 1.62 V | extracted | comp_noise |
| preamp_gain_fast (project's own) | 20 to 40 | 24.3 (ss_cold) to 31.1 (ff_cold), fast mode | all four | extracted | comp_noise |
| dnl | at most 0.6 LSB | 0.18 to 0.20 LSB at mean plus 3 sigma, 3,000 draws | all four | model | model |
| dnl_stretch (stretch) | at most 0.3 LSB | 0.18 to 0.20 LSB | all four | model | model |
| missing_codes | 0 | 0 | all four | model | model |
| sndr | at least 56 dB | 59.98 dB (ss_hot) to 60.38 dB (ff_cold), worst of 32 draws | all four | model | model |
| agreement | at most 1 LSB | 0 LSB, the eight DC codes alike | all four | model against extracted | agreement |
| logic_bench | 0 failures | 0 failures in 130 conversions, 12 abandoned by pd or rst_n, 16 wake-ups after pd or rst_n, 14 and 28 MHz | none (RTL) | Icarus Verilog | logic_bench |
| logic_reset | 0 unknown outputs | 0 in 5,734 checks | none (RTL) | Icarus Verilog | logic_reset |
| setup_slack | at least 0 ns | 0.339 ns (slow, sample_bottom_b) | ss_n40C_1v60, ff_n40C_1v95 | routed logic | logic_flow |
| hold_slack | at least 0 ns | 0.102 ns (fast) | ss_n40C_1v60, ff_n40C_1v95 | routed logic | logic_flow |
| route_violations | 0 | 0 | one routing | routed logic | logic_flow |
| slew_violations (project's own) | 0 | 0 | ss_n40C_1v60, ff_n40C_1v95 | routed logic | logic_flow |
| core_dnl (cdac) | at most 0.1 LSB | 0.021 to 0.042 LSB | all four | extracted cdac | cdac_weights |
| comp_offset (preamp) | within 10 mV at mean plus and minus 3 sigma | -8.01 to +6.89 mV | tt, 30 samples | extracted preamplifier | comp_offset |
| comp_delay (strongarm) | at most 30 ns at 0.9 mV | 0.94 ns (ss_cold) and 1.15 ns (ss_hot) | ss_hot, ss_cold | extracted latch | comp_delay |
| sampling_tau (tgate) | at most 7 ns at mid-scale | 1.17 (ff_cold) to 3.63 ns (ss_cold) | all four | extracted switch unit | sampling |
| bias_startup (bias) | at most 10 us | 1.27 (ff_cold) to 1.94 us (ss_cold) after a supply ramp, 75 to 81 ns after pd falls | all four | extracted bias | bias_startup |
| dc_codes (converter) | at most 1 LSB | 0 LSB, all eight codes exact | all four | extracted converter, top-level wiring included | dc_codes |
| end_codes_hot_low (converter, project's own) | at most 1 LSB | 0 LSB, codes 2, 95, 383, 511, 512, 767, 895 and 1021 exact at input common modes of 0.8, 0.9 and 1.0 V | ff devices, 1.62 V, 125 C, resistors and capacitors low | extracted converter, top-level wiring included | end_codes |

The five rows above the last two are those of the drawn blocks' own configurations (signoff/cdac.toml,
preamp.toml, strongarm.toml, tgate.toml and bias.toml), each with its block extracted and the other blocks
on their schematics. Every drawn block passes DRC in KLayout and Magic, LVS against its schematic
and signoff's check of its LEF abstract (doc/layout.rst). The cdac core is 112.8 x 154.5 um a
side, the preamplifier 27.6 x 136.7 um, the latch 11.1 x 20.3 um, the input switch unit
4.9 x 7.2 um (20 instances), the top-plate switch unit 8.87 x 6.12 um (8 instances) and the bias
66.8 x 107.0 um (7,145 um2 with its 8 pF of vcm decoupling). The top-plate switch unit has no
configuration of its own: the converter's configuration checks it with the macro, and
signoff/sar10.toml simulates it extracted. Eight planted faults in tests/faults/ must be caught: a unit of bit 8
wired to bit 7 in the cdac layout and a finger of the preamplifier's input cross-quad with its
drain on the other side (both LVS), a switch-unit PMOS typed 1 um wide in its schematic (LVS
against the drawn unit), a bridge capacitor whose side is typed 8.30 um in place of 8.03 um in
the cdac's schematic and drawing alike (the model's dnl), an open bias start-up branch and a
start-up sense device on the wrong node that keeps the bias off after power-down (both
bias_startup, each planted in the bias's schematic and drawing alike), and a result register
that stores the code before the last decision and a wake-up without its count (both
logic_bench).

The last two rows are those of signoff/converter.toml: the whole converter without its logic (both
cores, the preamplifier and latch, 28 switch units, the Y switches, the bias and the kit's
buffer row) drawn as one macro by layout/sar10.py, 343.5 x 301.5 um, and dc_codes and end_codes
simulated on its extraction with the logic in d_cosim. It passes DRC in KLayout and Magic, LVS against
spice/sar10.spice without its wire loads (build/lvs/sar10.spice) and the LEF check. Its X straps
carry 28.9 and 28.5 fF of top-level wiring, and the wire loads at the end of spice/sar10.spice
are that extraction's (`make converter-wiring`, doc/layout.rst).

![codes of the convert testbench against the fitted sine](doc/plots/convert_tt.png)
![model spectrum at the worst corner](doc/plots/model_spectrum.png)
![model DNL and INL from the code-density test](doc/plots/model_dnl_inl.png)
![input time constant against input level](doc/plots/sampling_tau.png)
![drawn cdac core](doc/plots/cdac_layout.png)
![drawn preamplifier](doc/plots/preamp_layout.png)
![drawn StrongARM latch](doc/plots/strongarm_layout.png)
![drawn input switch unit](doc/plots/tgate_layout.png)
![drawn top-plate switch unit](doc/plots/xswitch_layout.png)
![drawn bias](doc/plots/bias_layout.png)
![drawn converter](doc/plots/sar10_layout.png)

The plots are generated by `make plots` (scripts/plots.py and scripts/model_plots.py) from
signoff sim runs of convert at tt, sampling at the four corners and the model at ss_hot, and by
`make layout-plot` (scripts/plot_layout.py) from each drawn block's GDS.

## Use

Two commands do the whole set-up on a fresh machine of this project's kind (Debian, with the
tools listed below on the image) and run:

| Command | What it does |
|---|---|
| `make convert` | builds the logic, then runs the convert testbench at the typical corner and prints the codes |
| `make test` | builds everything from source, runs pytest, runs `signoff run` on every configuration in signoff/ (the converter's beside those of the drawn blocks) and prints signoff/pending |

`.ci/run` installs the Debian packages that these need and then calls `make test`, which runs
the converter's configuration beside the six configurations of the drawn blocks and the drawn
converter. On a clean clone of commit 0500509 it took 33.5 minutes on 8 cores, against a budget of
30 minutes (signoff/pending): 26.3 minutes for the converter's rows, 6.5 for its planted faults.
Under that load the power and power_fast testbenches are the longest runs, about 17 and 13 minutes
of one core, because the synthesised logic runs as 2,000 kit-cell transistors, pd_current takes
about 10, cm_codes 6 to 8 a corner, pd_wake 4 to 5 for each mode and corner, and the drawn
converter's configuration (signoff/converter.toml) about 6 minutes at `-j 2`, nearly all of it
dc_codes at the four corners. `make crossings` runs each block's shortest testbench at the
crossings of the specification's ranges (doc/crossings.rst), and `make residue` the study of the
held input behind the model's one known shortfall (doc/model.rst), both outside CI.

Required tools: signoff (the project's sign-off), ngspice 45 with XSPICE and `vlnggen`,
Verilator, Icarus Verilog 13 (iverilog and vvp), Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module
(`$PYTHON_EXE`), GNU make, g++, Python 3 with venv, and the sky130A PDK under `$PDK_ROOT`. The
last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, with its reason.

## Interface

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, 2 V full scale differential, common mode 0.8 to 1.0 V |
| vrefp, vrefn | in | references, 1.4 V and 0.4 V |
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | in | 14 MHz conversion clock in the normal mode, 28 MHz in the fast mode |
| rst_n | in | reset, active low, asserted asynchronously; the converter tracks while it is asserted, and the first valid code comes 59 clock edges after it rises |
| pd | in | power-down, active high, asynchronous; the bias is off and the converter tracks while it is asserted, and the first valid code comes 59 clock edges after it falls |
| fast | in | fast mode (2 MS/s at 28 MHz) when high, normal mode (1 MS/s at 14 MHz) when low; changed only in power-down or reset |
| data[9:0] | out | code, updated at the rising edge that starts cycle 0 |
| valid | out | high for cycle 0 after each conversion |

The input is sampled at the rising edge that starts cycle 3, when the top-plate switches open.
The input must hold its value until the input switches have opened after the falling edge of
cycle 3, because the bottom plates still follow the input until then and a step there moves the
floating top plates beyond the switch wells. An analogue memory that feeds the converter must
advance after that edge (the dc_codes testbench steps its input 5 ns after it).

More detail is in doc/: the datasheet (doc/datasheet.rst), the design (doc/design.rst), the
drawn blocks (doc/layout.rst), the converter model (doc/model.rst), the logic flow
(doc/flow.rst), the crossings (doc/crossings.rst), the review of the plan
(doc/design_review.rst) and the design failures met so far (doc/failures.rst).
