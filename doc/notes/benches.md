# Testbenches

Every bench of signoff/tresdac.toml is chosen by what its figure needs. Settled currents come from DC
decks of the analog path. Whatever depends on the clock, the latches, the decoder or the drivers comes
from transients of the whole macro, each no longer than its figure needs.

| Bench | Deck | Runs | What it holds |
|---|---|---|---|
| function | benches/function.sp, transient, 590 ns | 4 corners | 24 samples of a 4.9 MHz full-scale sine, the shortest record of that sine that reaches both code 0 and code 255, and the supply current over them |
| inl | benches/inl.sp, DC | 4 corners, 5 samples each | the 21 segment codes on bias, current_array, switch_row and load |
| step | benches/step.sp, transient, 290 ns | 4 corners | the full-scale step both ways and the mid-code transition, with cell 11's common-source node and gate drive, and the settled 127 to 128 step for the mid_step row at tt |
| wake | benches/wake.sp, transient, 590 ns | 4 corners | a 120 ns power-down, then a 20 ns pulse, at mid-code |
| pd | benches/pd.sp, transient, 410 ns | ff_hot | power-down current with the clock running |
| walk | benches/walk.sp, DC | 4 corners | the 19 cell-walk states and the 24 codes of the 19 code pairs on the analog path |
| walk_mode, walk_mode_upper | benches/walk_mode.sp and benches/walk_mode_upper.sp, transients of 0.63 and 0.59 us | tt, side by side | cell-walk mode through the synchroniser, decoder and drivers, then the code pairs, for cells 0 to 8 and 9 to 18 |
| zunit | benches/zunit.sp, DC | ss_hot | the unit's output impedance (the array's own configuration runs the same deck at every corner, with the headroom rows) |
| model | command, block decks and benches/model/segments.sp | tt, ss_hot | block runs into the real-number model, and at tt its own transient of the segment codes through the whole macro |
| agreement | command, benches/model/agreement.sp, DC | tt, 5 samples | the model against the transistors of one draw of the array |

## DC decks of the analog path

benches/dc_path.sp holds bias, current_array, switch_row and load as the core and the macro connect
them, fed from the bench's reference mirror. Each switch gate is driven by a kit inverter
(sky130_fd_sc_hd__inv_1) on VDDD, so gp and gn sit at the rails that the drivers give them, and no
ideal source stands between the blocks. The inverters' inputs come from behavioural sources that a
swept voltage steps through the states. tresdac/stimulus.py writes those sources from the decoder's
function (binary weights of the low nibble, a thermometer of the high one, or the indexed cell alone
in cell-walk mode), and the logic bench checks the decoder against the same function at every code and
walk index.

A DC deck is faithful here because the switch gates carry no DC current, the bias's release window is
closed at DC, and every figure is a settled current. After the states, a bench current of 256 uA is
stepped into each output at the last state, and each load is read from the voltage it adds. A load's
current is then its output voltage over that resistance, which holds because the kit's res_high_po has
no voltage coefficient.

The inl bench sweeps the 21 segment codes. It gives the INL against the endpoint line, the full-scale
current in the two loads and the gain error against the measured IREF. The walk bench sweeps the 19
walk states and then the codes 0, 1, 0, 2, 0, 4, 0, 8 and 0 to 240 in steps of 16, so each code pair
that switches only one cell sits on adjacent sweep points.

The DC decks were checked against the transients that they replace at tt without mismatch
(`signoff sim signoff/tresdac.toml inl --corner tt --samples 0` on this revision and on the revision
before, whose inl bench was the transient of the whole macro, with current_array, switch_row, driver_row
and load extracted). The mismatch samples of the two decks cannot be compared one by one, because the
draw follows the order of the devices in the netlist, and the whole macro has many more devices ahead
of the array.

| Figure at tt, no mismatch | Transient of the whole macro | DC deck |
|---|---|---|
| inl_lsb (LSB) | 0.0022 | 0.00004 |
| full_scale_ma (mA) | 1.0207 | 1.0208 |
| gain_error_pct (%) | 0.223 | 0.228 |
| load_p_ohm, load_n_ohm (ohm) | 249.74, 249.67 | 249.73, 249.74 |
| CPU time of one run, machine shared with other runs (s) | 308 | 41 |

| Figure at tt | walk_mode, transient | walk, DC deck |
|---|---|---|
| error_lsb (LSB) | 0.0012 | 0.00024 |
| worst cell | 18 | 18 |
| CPU time of one run, machine shared with other runs (s) | 625 | 70 |

The transient's INL of 0.002 LSB is the settling that remains 1 ns before each clock edge, which the
model does not carry either. With five mismatch samples at tt the DC deck gives 0.18 to 0.42 LSB of
INL, against 0.18 to 0.39 LSB from the transient's own five samples in the previous sign-off run.

## Transients

Every transient bench drives CLK and the inputs through kit standard cells from sources with 100 ps
edges, feeds IREF from the bench's kit mirror, loads each output with 0.2 pF and starts with two
cycles of reset at code 0, with a step limit of 0.5 ns. The wake and walk_mode records end with one
more clock in which the 256 uA bench current steps into each output, and the loads are read from it.

The function record was cut from 36 to 24 sine samples, the shortest that still reaches codes 0 and
255. At tt the worst settled error is 0.0040 LSB with either record, and the power 2.708 mW against
2.704 mW (`signoff sim signoff/tresdac.toml function --corner tt`).

The model bench's step deck runs at a 50 ps step limit instead of 20 ps. At tt the fitted delay moves
from 0.970 and 0.994 ns (join, leave) to 0.974 and 0.999 ns, and the time constant from 0.265 and
0.233 ns to 0.264 and 0.232 ns, while the run's CPU time falls from 242 to 126 s.

## Block testbenches

Each drawn block has a configuration of its own with a short testbench at the four corners, on its own
extraction. Each deck includes the other blocks it needs as schematics.

| Configuration | Deck | What it holds |
|---|---|---|
| current_array | benches/zunit.sp, DC | the unit's output impedance and both headroom rows |
| switch_row | benches/blocks/switch_row_pole.sp, transient | the output pole of the drawn buses with the load |
| driver_row | benches/blocks/driver_row.sp, transient | the 19 drivers' crossing times and voltages after two clock edges, on the schematic switch row |
| load | benches/blocks/load.sp, DC | each load's resistance at full-scale current |
| bias | benches/blocks/bias.sp, operating point and a 1 ms ramp | the gain against 255/16 IREF with the schematic array at full scale, and the headroom of a second bias whose VBP a source ramps down |
| latch_row | benches/blocks/latch_row.sp, transient, 659 ns | set-up and hold of D against CLK's falling edge at the row's pins |

The latch row's testbench drives CLK through sky130_fd_sc_hd__clkbuf_4 and each D through
sky130_fd_sc_hd__buf_2 from PWL sources with 100 ps edges, and loads clk_int as the core does: the
driver row's schematic with its 19 clock pins, 115 fF for its drawn spine (the wiring of the extracted
driver row's CLK net), the 100 fF estimate of dac_core and nine inv_1 inputs for the decoder's clock pin.
Each Q carries one inv_1 input and 18 fF. Each latch tests one kind of D edge (set-up or hold, rising or
falling) on every other falling edge, and rests at its kind's old level on the edges between, so every
test starts from a known Q. Two latches share each kind, one on the odd edges and one on the even, so
every falling edge holds one test of each kind. The first test of each latch has D 5 ns ahead and gives
the CLK-to-Q reference; the rest step D's edge from 0.3 ns before the clock source's falling edge to
1.1 ns after it, in 50 ps. tresdac/stimulus.py writes the D sources and tresdac/post.py reads the
record.

A set-up test passes when Q takes the new value with its CLK-to-Q delay at most 10 % over the reference.
A hold test passes when Q stays within 10 % of the supply of its old level from 2 ns before the edge to
1 ns before the next one. Set-up is how far D is ahead of CLK at the pins (half supply on both) in the latest test
that passes with every earlier one, hold the delay of D in the earliest test that passes with every
later one, each the worse of rising and falling D. A sweep that does not run from pass to fail for every
kind is an error, not a figure. At tt the figures at a 1 ns step limit were within 7 ps of those at
0.2 ns, at 64 against 95 CPU s (schematic latch row, 6d15767).

The CPU time of every bench in a whole sign-off run is in the README (Run time).
