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
| IREF | input | 64 uA reference current into the pin |
| OUTP, OUTN | output | Current outputs with their 250 ohm loads inside the macro |

Cell k is 0 to 3 for the binary cells of 1, 2, 4 and 8 units and 4 to 18 for unary cells 1 to 15.
In cell-walk mode the cell named by WIDX steers to OUTP and all others to OUTN. An index above 18
sends every cell to OUTN.

## Results

Every figure below comes from the clean clone's `.ci/run` of commit c7ceb51 (empty HOME, ../shared
beside it, 8 cores and no other work on the machine), which ended with exit 0 and SIGNOFF PASS for all
five configurations (tresdac 29 of 29 spec items, the goal and 2 of 2 faults; current_array,
switch_row, driver_row and load each with DRC, LVS, extraction and their own rows). signoff/pending is
empty. In signoff/tresdac.toml current_array, switch_row, driver_row and load run as their extracted
layouts (devices and wiring capacitance from Magic), the bias, input latches and clock gate as their
schematics, the decoder in XSPICE, and the wiring between blocks as the estimates in dac_core (VBP
50 fF, clk_int 100 fF, each gp and gn 10 fF, each output 20 fF). Signoff labels these figures "on the
schematic" because some blocks are not drawn yet. Rows with samples give the range of five fixed-seed
mismatch samples (seeds 1 to 5). The datasheet gives the figures with their conditions, and the design
notes in doc/notes/ give the block runs behind them.

| Row (figure, unit) | Bound | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function, function_typical (function.error_lsb, LSB) | at most 1.0 | 0.0042 | 0.012 | 0.0026 | 0.017 |
| power (function.power_mw, mW) | at most 5, at tt | 2.71 | | | |
| inl (inl.inl_lsb, LSB, 5 samples, DC) | at most 1.0 | 0.16 to 0.39 | 0.14 to 0.33 | 0.19 to 0.45 | 0.14 to 0.34 |
| full_scale (inl.full_scale_ma, mA, 5 samples, DC) | 0.969 to 1.071 | 1.005 to 1.048 | 1.005 to 1.041 | 0.988 to 1.037 | 1.019 to 1.056 |
| gain_error (inl.gain_error_pct, %, 5 samples, DC) | -2 to 2 | -0.59 to 0.47 | -0.53 to 0.33 | -0.98 to 0.26 | -0.31 to 0.56 |
| settle (step.settle_ns, ns) | at most 10 | 3.97 | 5.04 | 4.45 | 4.34 |
| glitch (step.glitch_pvs, pV s) | at most 30 | 3.18 | 4.60 | 4.26 | 2.84 |
| driver_crossing (step.cross_v, V) | at most 0.45 | 0.0098 | 0.0096 | 0.0049 | 0.015 |
| cs_excursion (step.cs_excursion_mv, mV) | at most 400 | 153 | 122 | 123 | 179 |
| cs_rise (step.cs_rise_mv, mV) | at most 80 | 32 | 26 | 30 | 34 |
| wake, wake_fast (wake.wake_ns, ns) | at most 300, and 100 | 70.8 | 76.7 | 75.9 | 80.4 |
| wake_short (wake.wake_short_ns, ns) | at most 100 | 48.8 | 52.9 | 70.4 | 54.6 |
| wake_peak (wake.peak_pct, %) | at most 110 | 100.1 | 100.0 | 100.0 | 100.0 |
| pd_current (pd.idd_ua, uA) | at most 20, at ff_hot | | | | 4.03 |
| walk (walk.error_lsb, LSB, DC) | at most 0.1 | 0.00024 | 0.00072 | 0.00032 | 0.00045 |
| walk_mode (walk_mode.error_lsb, LSB) | at most 0.1, at tt | 0.0013 | | | |
| zunit (zunit.zunit_mohm, Mohm) | at least 16.4, at ss_hot | | 677 | | |
| model_agreement (model.inl_agreement_lsb, LSB) | at most 0.3, at tt | 0.0023 | | | |
| agreement_mismatch (agreement.inl_agreement_lsb, LSB, 5 samples) | at most 0.1, at tt | 5.2e-5 to 8.0e-5 | | | |
| sfdr (model.sfdr_dbc, dBc), stretch | at least 50, at ss_hot | | 67.6 | | |

The decoder's rows read logic_bench 0 failures, logic_vectors
289, logic_reset 0 unknowns (RTL and gates), flow_violations 0, flow_slack_slow 1.453 ns,
flow_slack_fast 0.423 ns, flow_derate 5 %, decoder_power 0.076 mW, and the goal macro_power_mw
2.71 + 0.076 = 2.79 mW against 5 mW. The model bench fitted a driver delay of 0.99 ns and a time
constant of 0.248 ns at tt, 1.44 ns and 0.320 ns at ss_hot. The last is over the 0.30 ns output pole
budget, and settling (5.04 ns at ss_hot) is over its 3.5 ns budget, both far inside the
specification's limits.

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

Every binary driver now drives about the load of a unary pair through dummy gate beside its pair in
switch_row (nfet_01v8 fingers on VSSA, which load neither a cell line nor an output bus), so the skew
row is met with 13 ps to spare (design note Switch row layout, Pole attempts). The wake's release path
lets go above VBP's operating point, so the outputs rise to their settled value from below (design note
Bias). The four planted faults are caught: driver_crossing by driver_row's own driver_crossing row
(1.57 to 1.85 V patched), select_swap by model_agreement, walk_index by the logic bench and layout_strap
by current_array's LVS.

## Drawn blocks

Four blocks are drawn in Magic and extracted (capacitance only). The bias, the input latches and the
clock gate are still schematics.

| Block | Size (um) | Area (um^2) | Extracted wiring | Own rows |
|---|---|---|---|---|
| current_array | 84.05 by 186.8 | 15,701 | 4,532 fF: VBP 820 fF, unary cell lines 103 to 132 fF, binary 31 to 68 fF | zunit, margin_source, margin_cascode |
| switch_row | 136.8 by 41.8 | 5,724 | 651 fF: OUTP 137.5 fF, OUTN 133.8 fF, 16.3 to 20.5 fF added to each unary cell line and 10.3 to 15.5 fF to each binary one (worst line, cell 16, 147.9 fF with the array's part) | output_pole |
| driver_row | 136.8 by 49.7 | 6,796 | 1,590 fF: clk_int 114.5 fF, each gp and gn 4.7 to 4.9 fF | clock_skew, driver_crossing |
| load | 40.2 by 8.5 | 343 | 14.1 fF | load_resistance |

The current array's VDDA grid drops 0.72 to 0.94 mV at full scale, which moves a unit by 0.87 % of an
LSB. `make crossings` runs the block benches at the crossings of the supply, temperature and passive
ranges, outside CI (doc/crossings.md).

## Run time

The clean clone's `.ci/run` of c7ceb51 above took 1,544 s of wall time (25.7 minutes) and 6,759 CPU
seconds (112.7 minutes, user and system of every process, from `/usr/bin/time`) on 8 cores, against
the aims of 30 minutes and 150 CPU minutes. The macro's spec check took 1,172 s of wall time and its two
faults 304 s. The block configurations ran beside it. The table gives each process's own CPU time,
read from /proc twice a second during that run and summed by run folder. It accounts for 6,598 of the
6,759 s. The 161 s it did not see are the decoder's flow (whose tools run in the flow's own folder),
the simulators that pytest starts in temporary folders, and processes shorter than half a second.

| Configuration, bench or fault | Runs | CPU time (s) |
|---|---|---|
| tresdac function | 4 | 1,321 (312 to 343 a run) |
| tresdac wake | 4 | 945 (226 to 255) |
| tresdac step | 4 | 581 (139 to 160) |
| tresdac model | tt, ss_hot | 564 (429 at tt with its own transient of the segment codes, 135 at ss_hot) |
| tresdac walk_mode | tt | 522 |
| tresdac inl (DC) | 20 | 500 (13 to 35 a run) |
| tresdac fault select_swap (model at tt) | 1 | 442 |
| current_array zunit | 4 | 390 |
| tresdac walk (DC) | 4 | 287 (50 to 100) |
| driver_row skew | 4 | 237 |
| driver_row fault driver_crossing (skew bench) | 4 | 208 |
| tresdac pd | ff_hot | 183 |
| tresdac agreement | 5 | 156 |
| tresdac zunit | ss_hot | 143 |
| DRC, LVS, extraction, the build, pytest's own process and the faults walk_index and layout_strap | | 119 |

Against the previous clean clone (353 CPU minutes), the inl and walk rows now read DC decks, the skew
bench runs fine steps only around its two edges, the headroom rows run once in current_array's
configuration, driver_crossing runs on the driver row's skew bench, the sine record is 24 samples and
the model's step deck runs at a 50 ps step limit (design note Testbenches). On a 2-core machine the same
CPU time comes to about an hour of wall time at best.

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
| wake.wake_ns | time from PD release until each output stays within 4 uA times its own load (0.5 LSB of the differential output) of its settled mid-code value before power-down, worse of the two |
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
| latch_row.setup_ns | least lead of D on CLK's falling edge at the latch row's pins (both at half supply) for which Q takes the new value with its CLK-to-Q delay at most 10 % over that of a 5 ns lead, worse of rising and falling D, with D's edge stepped across the clock edge in 50 ps steps in one transient (latch_row's own bench, clk_int loaded by the driver row and the decoder's clock pin) |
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
