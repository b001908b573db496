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

Every figure below comes from the schematic (leaf cells netlisted from xschem, estimated wire loads,
no extracted layout yet), simulated in ngspice 45 by `signoff sim signoff/tresdac.toml BENCH --corner
CORNER` on this revision. INL is the worst of five fixed-seed mismatch samples (seeds 1 to 5). The
model rows have no figure yet because the model is not built.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function (error_lsb, LSB) | at most 1.0 | 0.00003 | 0.00017 | 0.00003 | 0.0001 |
| inl (inl_lsb, LSB, 5 samples) | at most 1.0 | 0.31 | 0.26 | 0.36 | 0.26 |
| settle (settle_ns, ns) | at most 10 | 3.58 | 4.45 | 3.99 | 3.84 |
| glitch (glitch_pvs, pV s) | at most 30 | 3.56 | 5.04 | 4.57 | 3.06 |
| wake (wake_ns, ns) | at most 300 | 64.6 | 65.7 | 65.2 | 66.4 |
| pd_current (idd_ua, uA) | at most 20 at ff_hot | | | | 2.40 |
| power (power_mw, mW) | at most 5 at tt | 2.58 | | | |
| walk (error_lsb, LSB) | at most 0.1 | 0.0003 | 0.0008 | 0.0004 | 0.0004 |
| zunit (zunit_mohm, Mohm) | at least 16.4 at ss_hot | | 692 | | |

Rows of the project's own configuration (signoff/tresdac.toml). They are rows rather than goals because
signoff's goals see only the figures of rows.

| Row (figure) | Bound | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| full_scale (inl.full_scale_ma, mA, 5 samples) | 0.918 to 1.122 | 0.999 to 1.052 | 0.994 to 1.037 | 0.940 to 0.997 | 1.049 to 1.095 |
| driver_crossing (step.cross_v, V) | at most 0.45 | 0.009 | 0.009 | 0.004 | 0.015 |
| cs_excursion (step.cs_excursion_mv, mV) | at most 400 | 224 | 167 | 176 | 258 |
| cs_rise (step.cs_rise_mv, mV) | at most 80 | 40 | 33 | 37 | 44 |
| margin_source (step.margin_source_v, V) | at least 0.05 | 0.44 | 0.38 | 0.22 | 0.71 |
| margin_cascode (step.margin_cascode_v, V) | at least 0.05 | 0.52 | 0.36 | 0.43 | 0.52 |

The two margins were read at full scale by the zunit deck run at each corner. The step bench reads
the same margins from its transient at full scale (0.22 and 0.43 V at ss_cold in the one run that
was compared), and the rows hold the step bench's figures. The switch of a full cell runs in triode
at full scale at ss_hot and ff_hot (zunit deck, margin_switch_v of -0.09 and -0.24 V), as planned,
because the cascode sets the output impedance. The pd figure runs
the external clock through power-down and includes the decoder as kit gates on VDDD. The decoder
runs in XSPICE in every other bench and draws no current there, so the power figure leaves it out
until the decoder's flow gives its power.

CPU time of one run at tt on this machine, one thread each: function 332 s, inl about 190 s a sample,
step 85 s, wake 142 s, walk 503 s, pd 124 s (at ff_hot), zunit 2 s. A whole sign-off
run is about 130 CPU minutes, most of it the 20 inl samples and the four walk runs.

## Measurements

Every bench drives CLK and the inputs through kit standard cells from sources with 100 ps edges,
feeds IREF from a kit PMOS mirror on a separate bench supply, loads each output with 0.2 pF and
starts with two cycles of reset at code 0. A code launched 2 ns after a rising edge is latched on
the falling edge and reaches the output at the next rising edge (the update edge). A settled value
is read 1 ns before the following rising edge. The figures are computed by `tresdac/post.py` from the
waveforms that each deck writes, with the functions of `tresdac/measure.py`.

| Figure | Definition |
|---|---|
| LSB | the differential output step per code, from the endpoint line (inl) or the fitted line (function) |
| function.error_lsb | worst settled sample of 36 samples of a 4.9 MHz full-scale sine against the least-squares line through them, in LSB of that line |
| function.power_mw | VDDA times the mean of the VDDA, VDDD and IREF currents over the 36 samples |
| inl.inl_lsb | worst untrimmed INL at the 21 segment codes against the line through codes 0 and 255 |
| inl.full_scale_ma | current in the two loads at code 255 |
| step.settle_ns | time from the bench clock's mid-swing at the update edge until the differential output stays within 0.5 LSB of the value it settles to, worst of the 0 to 255 and 255 to 0 steps |
| step.glitch_pvs | integral of the absolute differential error against the settled value over 18 ns from the update edge of 127 to 128 (both lobes, and the 1 LSB step itself until the output moves) |
| step.cs_excursion_mv | largest move of the common-source node of unary cell 8 (cell 11) in that window |
| step.cross_v | highest voltage at which gp and gn of cell 11 cross, over the three edges that switch it |
| step.margin_source_v, step.margin_cascode_v | drain-source voltage less the saturation voltage of the source and the cascode of one unit of cell 1, at the end of the full-scale hold |
| wake.wake_ns | time from PD release until each output stays within 4 uA times its own load (0.5 LSB of the differential output) of its settled mid-code value before power-down, worse of the two |
| pd.idd_ua | mean of the VDDA, VDDD and IREF currents over the last 50 ns of power-down, with the decoder present as kit gates on VDDD |
| walk.error_lsb | worst difference between the OUTP current in cell-walk mode and the normal-mode step of the code pair that switches only that cell, in LSB of the mean unit step |
| zunit.zunit_mohm | 100 mV over the change in the one-unit cell's current when its common-source node is moved 50 mV either side of the others', with every cell on into OUTP |

## Building and testing

The project needs ngspice 45, xschem, Verilator, Yosys, Magic and the SKY130 PDK under `$PDK_ROOT`,
with Python 3 and numpy and pytest. The layout picture also needs KLayout's Python module. It also needs `signoff`, the project's sign-off tool: only a run that
ends in SIGNOFF PASS is signed off. Every figure not yet met, and every part not yet built, is listed
in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, builds the decoder and the stimuli, draws the current array, and runs the function bench at tt |
| `make layout` | draws the current array in Magic into build/layout/current_array.gds |
| `make layout-plot` | renders that drawing to doc/plots/current_array_layout.png, with `$PYTHON_EXE` (KLayout's Python) |
| `make check` | the test command: pytest, then `signoff run` on every configuration in signoff/ |
| `signoff sim signoff/tresdac.toml BENCH --corner CORNER` | one bench at one corner, while designing |
| `make crossings` | the block benches at the crossings of the supply and temperature ranges, outside CI |

`.ci/run` installs what it needs, runs `make check` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: unit_source, switch_pair, switch_driver, input_latch, clock_gate, bias, load |
| spice/ | current_array (generated by tresdac/array_plan.py), dac_core, tresdac, and the decoder's d_cosim wrapper |
| rtl/ | decoder in SystemVerilog, its co-simulation wrapper and synthesis script |
| layout/ | the Magic script that draws current_array, and the script for its picture |
| benches/ | one ngspice deck a bench, the shared bench surroundings, and block benches in benches/blocks/ |
| tresdac/ | netlister, array plan, stimuli and measurements |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, with inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | design review, design notes, and plots in doc/plots/ |
