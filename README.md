# Tresdac

Tresdac is an 8-bit segmented current-steering DAC hard macro on SKY130 for the excitation channel of
an inductive-position and motor-drive chip. It updates at 50 MS/s and steers 1.024 mA full scale
(4 uA a step) into two on-chip 250 ohm res_high_po loads, one from each output to ground. It sleeps
between excitation bursts with a fast wake, and a cell-walk test mode lets a tester read every cell
current at DC.

The four upper bits drive 15 unary cells of 16 units and the four lower bits drive binary cells of 1,
2, 4 and 8 units. Every unit is a 4 uA pfet_01v8 source under a pfet_01v8 cascode whose gate sits at
VSSA. Each cell steers its current through a pfet_01v8_lvt pair into OUTP or OUTN. The pair is driven
by a latched driver whose two outputs cross near ground, so both switches conduct for a moment at
every code change and the common-source node of the cell stays put.

```
 D[7:0] -->[input_latch x8]--> code[7:0] -->+----------+-- sel[18:0] -->[switch_driver x19]--> gp, gn
 WALK, WIDX[4:0], RST_N ------------------->| decoder  |                        ^                |
                                   clk_int ->| (SV)     |                        |clk_int        v
 CLK --->[clock_gate]--- clk_int -------------+----------+------------------------+      [switch_pair x19]
 PD ---->[clock_gate], [bias]                                                          ^ cs[18:0] |  |
 IREF -->[bias]---- VBP ------------------------------------------->[current_array]---+    OUTP  OUTN
                                                                                            [load 2 x 250 ohm]
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | Array, bias, switches and load, 1.62 to 1.98 V |
| VDDD, VSSD | supply | Latches, drivers, clock gate and decoder, at the VDDA voltage |
| CLK | input | Update clock, 50 MHz. D is sampled on the falling edge and the output updates on the next rising edge |
| D[7:0] | input | Offset-binary code |
| PD | input | Power-down, active high, asynchronous |
| RST_N | input | Active-low reset of the decoder, which clears cell-walk mode |
| WALK, WIDX[4:0] | input | Cell-walk mode and cell index, synchronised to CLK in the decoder |
| IREF | input | 64 uA reference current into the pin. In power-down the pin rises to the supply of the reference source, which must not exceed VDDA |
| OUTP, OUTN | output | Current outputs with their 250 ohm loads inside the macro |

Cell k is 0 to 3 for the binary cells of 1, 2, 4 and 8 units and 4 to 18 for unary cells 1 to 15.
In cell-walk mode the cell named by WIDX steers to OUTP and all others to OUTN. An index above 18
sends every cell to OUTN.

## Results

Every figure below comes from the clean clone's `.ci/run` of commit 18843f2 (empty HOME, ../shared
beside it, 8 cores and no other work on the machine), which ended with exit 0 and SIGNOFF PASS for all
seven configurations (tresdac 31 of 31 spec items, the goal and 2 of 2 faults; current_array,
switch_row, driver_row, latch_row, load and bias each with DRC, LVS, extraction and their own rows).
In signoff/tresdac.toml every analog block runs as its extracted layout (devices and wiring
capacitance from Magic): current_array, switch_row, driver_row, latch_row, load and bias. The decoder
runs in XSPICE, and the wiring between blocks is the estimates in dac_core (VBP 50 fF, clk_int 100 fF,
each gp and gn 10 fF, each output 20 fF). Signoff labels the macro's figures "on the schematic"
because the decoder is no drawn block of that configuration. Rows with samples give the range of five
fixed-seed mismatch samples (seeds 1 to 5). The datasheet gives the figures with their conditions, and
the design notes in doc/notes/ give the block runs behind them. signoff/pending lists the two bottom
headroom rows of the bias that `make crossings` misses (outside CI, design note Bias).

| Row (figure, unit) | Bound | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function, function_typical (function.error_lsb, LSB) | at most 1.0 | 0.0046 | 0.013 | 0.0029 | 0.019 |
| power (function.power_mw, mW) | at most 5, at tt | 2.78 | | | |
| inl (inl.inl_lsb, LSB, 5 samples, DC) | at most 1.0 | 0.19 to 0.31 | 0.16 to 0.26 | 0.21 to 0.36 | 0.16 to 0.27 |
| full_scale (inl.full_scale_ma, mA, 5 samples, DC) | 0.969 to 1.071 | 1.007 to 1.046 | 1.007 to 1.040 | 0.991 to 1.036 | 1.021 to 1.054 |
| gain_error (inl.gain_error_pct, %, 5 samples, DC) | -2 to 2 | -0.55 to 0.89 | -0.53 to 0.67 | -0.91 to 0.75 | -0.31 to 0.90 |
| settle (step.settle_ns, ns) | at most 10 | 4.37 | 5.65 | 5.19 | 4.67 |
| glitch (step.glitch_pvs, pV s) | at most 30 | 3.96 | 6.03 | 5.79 | 3.39 |
| mid_step (step.mid_step_lsb, LSB) | 0.5 to 1.5, at tt | 1.000 | | | |
| driver_crossing (step.cross_v, V) | at most 0.45 | 0.0099 | 0.0094 | 0.0049 | 0.015 |
| cs_excursion (step.cs_excursion_mv, mV) | at most 400 | 153 | 122 | 123 | 180 |
| cs_rise (step.cs_rise_mv, mV) | at most 80 | 32 | 25 | 30 | 34 |
| wake, wake_fast (wake.wake_ns, ns) | at most 300, and 100 | 74.3 | 54.2 | 81.7 | 87.7 |
| wake_short (wake.wake_short_ns, ns) | at most 100 | 68.3 | 75.8 | 79.1 | 63.6 |
| wake_peak (wake.peak_pct, %) | at most 110 | 102.6 | 101.8 | 100.0 | 100.0 |
| pd_current (pd.idd_ua, uA) | at most 20, at ff_hot | | | | 6.83 |
| walk (walk.error_lsb, LSB, DC) | at most 0.1 | 0.00024 | 0.00071 | 0.00032 | 0.00045 |
| walk_mode (walk_mode.error_lsb, LSB, cells 0 to 8) | at most 0.1, at tt | 0.00021 | | | |
| walk_mode_upper (walk_mode_upper.error_lsb, LSB, cells 9 to 18) | at most 0.1, at tt | 0.0038 | | | |
| zunit (zunit.zunit_mohm, Mohm) | at least 16.4, at ss_hot | | 679 | | |
| model_agreement (model.inl_agreement_lsb, LSB) | at most 0.3, at tt | 0.0028 | | | |
| agreement_mismatch (agreement.inl_agreement_lsb, LSB, 5 samples) | at most 0.1, at tt | 2.2e-4 to 7.3e-4 | | | |
| sfdr (model.sfdr_dbc, dBc), stretch | at least 50, at ss_hot | | 67.7 | | |

The decoder's rows read logic_bench 0 failures, logic_vectors 289, logic_reset 0 unknowns (RTL and
gates), flow_violations 0, flow_slack_slow 1.453 ns, flow_slack_fast 0.423 ns, flow_derate 5 %,
decoder_power 0.076 mW, and the goal macro_power_mw 2.78 + 0.076 = 2.86 mW against 5 mW.
The model bench fitted a driver delay of 1.37 ns and a time constant of 0.248 ns at tt, 2.05 ns and
0.319 ns at ss_hot. The delay now includes the drawn clock gate's insertion, and the time constant at
ss_hot is over the 0.30 ns output pole budget, as before, far inside the specification's limits.

The drawn blocks' own rows, from their configurations in the same run, on the extracted layouts:

| Block row | Bound | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| current_array zunit (Mohm) | at least 16.4 | 1092 | 678 | 517 | 1825 |
| current_array margin_source (V) | at least 0.05 | 0.269 | 0.235 | 0.121 | 0.414 |
| current_array margin_cascode (V) | at least 0.05 | 0.823 | 0.650 | 0.591 | 0.979 |
| switch_row output_pole (ns) | at most 0.30 | 0.125 | 0.209 | 0.108 | 0.294 |
| driver_row clock_skew (ps) | at most 20 | 5.96 | 6.59 | 6.76 | 5.89 |
| driver_row driver_crossing (V) | at most 0.45 | 0.0088 | 0.0088 | 0.0074 | 0.016 |
| load load_resistance (ohm) | 200 to 310 | 249.7 | 291.4 | 277.9 | 222.9 |
| bias bias_gain_error (%) | -2 to 2 | -0.32 | -0.34 | -0.64 | -0.11 |
| bias bias_headroom_vbp (V) | at least 0.05 | 0.387 | 0.282 | 0.147 | 0.656 |
| latch_row setup (ns) | -2 to 1 | -0.040 | 0.014 | 0.041 | -0.133 |
| latch_row hold (ns) | -2 to 1 | 0.465 | 0.594 | 0.824 | 0.411 |

With the bias and the latch row drawn, the settling grows by 0.3 to 0.7 ns and the glitch by 0.6 to
1.5 pV s against the run with both as schematics (c7ceb51), because the drawn clock gate's wiring
delays clk_int at the drivers (design note Latch row layout). The drawn latch row first held D for
about 1.5 ns after CLK's falling edge at ss_cold, past the hold row's 1 ns, so each input latch now
delays D through four inverters before its master, in the schematic and the drawing. The power-down
current rose from 4.03 to 6.83 uA at ff_hot with those 32 inverters' leakage and the drawn blocks.
The bias's own gain row reads 0.24 to 0.70 % lower than with its schematic, all of it between the
drawn diode's 64 units and the array's schematic in that bench (design note Bias). The four planted
faults are caught: driver_crossing by driver_row's own driver_crossing row, select_swap by mid_step
(the 127 to 128 step falls by 7 LSB), walk_index by the logic bench and layout_strap by current_array's
LVS.

## Drawn blocks

All six analog blocks are drawn in Magic and extracted (capacitance only). Each has its own
configuration with DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and rows.

| Block | Size (um) | Area (um^2) | Extracted wiring | Own rows |
|---|---|---|---|---|
| current_array | 84.05 by 186.8 | 15,701 | 4,532 fF: VBP 820 fF, unary cell lines 103 to 132 fF, binary 31 to 68 fF | zunit, margin_source, margin_cascode |
| switch_row | 136.8 by 41.8 | 5,724 | 651 fF: OUTP 137.5 fF, OUTN 133.8 fF, 16.3 to 20.5 fF added to each unary cell line and 10.3 to 15.5 fF to each binary one (worst line, cell 16, 147.9 fF with the array's part) | output_pole |
| driver_row | 136.8 by 49.7 | 6,796 | 1,590 fF: clk_int 114.5 fF, each gp and gn 4.7 to 4.9 fF | clock_skew, driver_crossing |
| latch_row | 123.5 by 17.45 | 2,158 | 557 fF: clk_int 102.9 fF with its spine, D 2.5 to 4.0 fF, Q 2.6 to 3.9 fF, the clock gate's inner stages 7.1 to 23.6 fF | setup, hold |
| load | 40.2 by 8.5 | 343 | 14.1 fF | load_resistance |
| bias | 208.8 by 123.6 | 25,811 | 2,749 fF: VBP 808 fF, NG 532 fF, diode_mid 198 fF, each mirror mid node 110 to 112 fF | bias_gain_error, bias_headroom_vbp |

The current array's VDDA grid drops 0.72 to 0.94 mV at full scale, which moves a unit by 0.87 % of an
LSB. The extracted bias holds 707 devices (each finger of its wide mirror devices, the diode's 128 and
92 dummies), as many as the array, and every macro bench simulates them. `make crossings` runs the
block benches at the crossings of the supply, temperature and passive ranges, outside CI
(doc/crossings.md).

## Run time

The clean clone's `.ci/run` of 18843f2 above took 1,459 s of wall time (24.3 minutes) and 8,389 CPU
seconds (139.8 minutes, user and system of every process, from `/usr/bin/time`) on 8 cores, against
the aims of 30 minutes and 150 CPU minutes. An ngspice run of the macro holds about 2.6 GB, most of it
the kit's models, which ngspice copies into every device instance, so `make signoff` gives the macro's
configuration as many simulations at once as the cores and the free memory allow (one slot of 2.7 GB
each) less one, and runs the six block configurations one after another on that one slot beside it.
On this 24 GB machine that is 7 and 1, and the least free memory during the run was 6.4 GB. A
clean clone of the previous revision with the block configurations all beside the macro on every core
ran out of memory. Two later clean clones of the same design (679d506 and 9145edc, which change only the docs and
wording) took 1,513 s and 8,484 CPU s (141.4 minutes), and 1,598 s and 9,346 CPU s (155.8 minutes)
with identical figures, and a clean clone of 8b826fb (docs only again) took 1,664 s (27.7 minutes) and
9,500 CPU s (158.3 minutes), and one of d57e042 (docs only) 1,717 s (28.6 minutes) and 9,999 CPU s
(166.6 minutes). The last three are over the 150-minute aim. The machine is a virtual one whose CPU
time for a fixed workload moved by 11 % between those runs, and the budget's margin is smaller than that.
The macro's spec check took 1,199 s of wall time and its two faults 185 s. The table
gives each process's own CPU time, read from /proc twice a second during that run and summed by run
folder. It accounts for 8,206 of the 8,389 s. The 183 s it did not see are the decoder's flow (whose
tools run in the flow's own folder), the simulators that pytest starts in temporary folders, and
processes shorter than half a second.

| Configuration, bench or fault | Runs | CPU time (s) |
|---|---|---|
| tresdac function | 4 | 1,802 (435 to 471 a run) |
| tresdac wake | 4 | 1,124 (263 to 312) |
| tresdac inl (DC) | 20 | 824 (25 to 64) |
| tresdac model | tt, ss_hot | 713 (block runs and, at tt, its own transient of the segment codes, 388) |
| tresdac step | 4 | 698 (166 to 195) |
| tresdac walk_mode, walk_mode_upper | tt, side by side | 402 and 395 |
| tresdac walk (DC) | 4 | 318 (62 to 123) |
| latch_row latch_row | 4 | 304 (66 to 81) |
| current_array zunit | 4 | 267 |
| tresdac agreement | 5 | 243 |
| tresdac pd | ff_hot | 223 |
| tresdac fault select_swap (step at tt) | 1 | 178 |
| tresdac zunit | ss_hot | 176 |
| driver_row skew | 4 | 171 |
| driver_row fault driver_crossing (skew bench) | 4 | 140 |
| bias bias (DC) | 4 | 73 (17 to 20) |
| DRC, LVS, extraction, the build, pytest's own process, switch_row's pole, load and the faults walk_index and layout_strap | | 152 |

Against the previous clean clone (c7ceb51, 112.7 CPU minutes and 25.7 minutes), the bias and the latch
row now run extracted in every macro bench. The extracted bias alone holds 707 devices, as many as the
array, so every macro run costs about a third more (function 1,321 to 1,802 s). Two configurations were
added (bias 73 s and latch_row 304 s of simulation). The cell-walk transient was split into two records
that run side by side, because as one record it started last and ran on alone for about 10 minutes, and the
planted select_swap now fails the mid_step row of the step bench at tt (178 s) instead of the model
bench (442 s). On a 2-core machine the same CPU time comes to about 70 minutes of wall time at best, and the 166.6 CPU
minutes of the d57e042 clone to about 83 minutes, both inside the 120 minutes that CI allows (estimates
from CPU time over two cores, not a 2-core run).

## Measurements

The transient benches drive CLK and the inputs through kit standard cells from sources with 100 ps
edges, feed IREF from a kit PMOS mirror on a separate bench supply, load each output with 0.2 pF and
start with two cycles of reset at code 0. A code launched 2 ns after a rising edge is latched on the
falling edge and reaches the output at the next rising edge (the update edge). A settled value is read
1 ns before the following rising edge. The inl and walk benches are DC decks of bias, current_array,
switch_row and load, with every switch gate driven by a kit inverter on VDDD (design note Testbenches).
The figures are computed by `tresdac/post.py` from what each deck writes, with the functions of
`tresdac/measure.py`.

| Figure | Definition |
|---|---|
| LSB | the differential output step per code, from the endpoint line (inl) or the fitted line (function) |
| function.error_lsb | worst settled sample of 24 samples of a 4.9 MHz full-scale sine against the least-squares line through them, in LSB of that line |
| function.power_mw | VDDA times the mean of the VDDA, VDDD and IREF currents over the 24 samples |
| inl.inl_lsb | worst untrimmed INL at the 21 segment codes against the line through codes 0 and 255, at DC |
| inl.full_scale_ma | current in the two loads at code 255 |
| inl.gain_error_pct | 100 times the load current at code 255 over 255/16 times the measured IREF, less 1 |
| step.settle_ns | time from the bench clock's mid-swing at the update edge until the differential output stays within 0.5 LSB of the value it settles to, worst of the 0 to 255 and 255 to 0 steps |
| step.glitch_pvs | integral of the absolute differential error against the settled value over 18 ns from the update edge of 127 to 128 (both lobes, and the 1 LSB step itself until the output moves) |
| step.cs_excursion_mv | largest move of the common-source node of unary cell 8 (cell 11) in that window |
| step.cs_rise_mv | highest rise of that node above its value before the edge, in the same window |
| step.cross_v | highest voltage at which gp and gn of cell 11 cross, over the three edges that switch it |
| wake.wake_ns | time from PD release, after PD has been high for 120 ns, until each output stays within 4 uA times its own load (0.5 LSB of the differential output) of its settled mid-code value before power-down, worse of the two |
| wake.wake_short_ns | the same time after a 20 ns power-down pulse that starts once the outputs have settled from the first release |
| wake.peak_pct | highest value of either output after each release, up to the next power-down edge or the probe clock, in percent of its settled mid-code value (100 % when it approaches from below) |
| agreement.inl_agreement_lsb | worst difference at the 21 segment codes between the model's INL and the transistor INL of one DC deck and one mismatch draw, the model fed with that draw's cells read at their lines (design note Real-number model) |
| pd.idd_ua | mean of the VDDA, VDDD and IREF currents over the last 50 ns of power-down, with the decoder present as kit gates on VDDD |
| load_p_ohm, load_n_ohm | each load's resistance, from the voltage that a 256 uA bench current adds to its output (the last state of the inl and walk decks, one extra clock at the end of the wake and walk_mode records); each load's current is its output voltage over it |
| walk.error_lsb | worst difference between the OUTP current in a cell-walk state and the step between the two codes that switch only that cell, in LSB of the mean unit step, at DC |
| walk_mode.error_lsb | the same comparison with both readings clocked through the synchroniser, decoder and drivers |
| zunit.zunit_mohm | 100 mV over the change in the one-unit cell's current when its common-source node is moved 50 mV either side of the others', with every cell on into OUTP |
| zunit.margin_cascode_v | how far the line of the one-unit cell (cell 0, held at the common-source voltage of the others at full scale) can rise, in 20 mV steps up to 1.0 V and interpolated, before that cell loses 1 % of its current (the cascode's headroom) |
| zunit.margin_source_v | how far the array's cascode-gate pin (VSSA of current_array) can rise from ground, in 20 mV steps up to 0.6 V and interpolated, before the one-unit cell loses 1 % of its current; this lifts every source's drain by as much, so it is the source's headroom under its cascode |
| bias.gain_error_pct | 100 times the full-scale load current over 255/16 times the measured IREF, less 1, on the bias's own testbench (every cell on into OUTP, at DC) |
| bias.vbp_headroom_v | how far VBP of a second bias in that testbench, ramped down from the operating point, falls before its four sinks (the VSSA pin's current less IREF) lose 1 % of their current |
| skew.skew_ps | spread of the 19 drivers' times from clk_int's mid-swing to their falling output's mid-swing, over both directions (driver_row's own bench) |
| skew.cross_v | highest voltage at which any driver's gp and gn cross over those two edges |
| latch_row.setup_ns | least time by which D precedes CLK's falling edge at the latch row's pins (both at half supply) for which Q takes the new value with its CLK-to-Q delay at most 10 % over that with D 5 ns ahead, worse of rising and falling D, with D's edge stepped across the clock edge in 50 ps steps in one transient (latch_row's own bench, clk_int loaded by the driver row and the decoder's clock pin) |
| latch_row.hold_ns | least delay of D after that edge for which Q keeps its old value within 10 % of the supply until the next edge, worse of rising and falling D, on the same transient |

## Building and testing

The project needs ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, Magic, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`, with Python 3 and
numpy and pytest. The layout picture also needs KLayout's Python module, and the datasheet's plots
need matplotlib. It also needs `signoff`, the project's sign-off tool: only a run that
ends in SIGNOFF PASS is signed off. Every figure not yet met, and every part not yet built, is listed
in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, builds the decoder and the stimuli, draws the six drawn blocks, and runs the function bench at tt |
| `make layout` | draws current_array, switch_row, driver_row, latch_row, load and bias in Magic, each into build/layout/NAME.gds from a build folder of its own |
| `make layout-plot`, `make layout-plot-blocks` | render the drawings to doc/plots/NAME_layout.png, with `$PYTHON_EXE` (KLayout's Python) |
| `make check` | the test command: pytest, then `signoff run` on every configuration in signoff/, the block configurations one after another beside the macro's, with as many simulations at once as the cores and the memory allow (about 2.7 GB a run) |
| `signoff sim signoff/tresdac.toml BENCH --corner CORNER` | one bench at one corner, while designing |
| `make crossings` | the block benches at the crossings of the supply and temperature ranges, outside CI |
| `make mismatch` | the model's DC block run for 200 mismatch seeds at tt, ss_cold and ss_hot, the model's INL, DNL and SFDR of each, and the yield table doc/mismatch.md, outside CI |
| `make logic` | the decoder's self-checking bench and reset test in Icarus, into build/logic |
| `make flow` | the decoder through OpenROAD-flow-scripts, into build/flow |

`.ci/run` installs what it needs, runs `make check` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: unit_source, switch_pair, switch_driver, input_latch, clock_gate, bias, load |
| spice/ | current_array (generated by tresdac/array_plan.py), switch_row, driver_row, latch_row, dac_core, tresdac, and the decoder's d_cosim wrapper |
| rtl/ | decoder in SystemVerilog, its co-simulation wrapper and synthesis script |
| model/ | the real-number model of the macro in SystemVerilog |
| flow/ | the decoder's OpenROAD flow script, its configuration and SDC |
| layout/ | the Magic scripts of current_array, switch_row, driver_row, latch_row, load and bias, and the script for their pictures |
| benches/ | one ngspice deck a bench, the shared bench surroundings, block benches in benches/blocks/, the model bench's decks and testbench in benches/model/, and the decoder's Icarus testbenches in benches/logic/ |
| tresdac/ | netlister, array plan, stimuli, measurements, the model bench, the logic bench runner and the yield table |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, with inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | design review, design notes, and plots in doc/plots/ |
