# Decoder flow

The decoder (rtl/decoder.sv) is placed and routed by the stock OpenROAD-flow-scripts flow on the sky130hd platform. flow/flow.sh runs the flow from scratch with flow/config.mk and flow/decoder.sdc, then times the routed decoder in OpenSTA at each corner alone and takes its power at the typical corner. The flow works in a folder outside the sources: $SIGNOFF_DIR/orfs when signoff runs the bench `flow`, and build/flow/orfs for `make flow`. Nothing of the flow is copied into the project. The script prints the bench's figures as `name = number` and exits non-zero when a step fails or a figure cannot be read.

Synthesis reads the SystemVerilog through the flow's slang front end (SYNTH_HDL_FRONTEND = slang). The gate netlist that rtl/decoder_synth.tcl writes for the transistor benches is a separate run and is not used here.

## Floorplan

| Item | Value |
|---|---|
| Die | 70 by 70 um |
| Core | 5.06, 5.44 to 64.86, 64.60 um, 21 rows of unithd |
| Place density | 0.35 |
| Cell area | 865 um^2, 25 % of the core |
| Power grid | the platform's own (met1 rails, met4 and met5 straps) |
| Pins | the flow's I/O placer, met2 and met3 |

The routed decoder holds 12 sky130_fd_sc_hd__dfrtn_1 (falling-edge flops with reset), 52 logic cells, a clock tree of 3 clkbuf_8, 34 buf_2 port buffers and 46 tap cells. The resizer's own choice of port buffer is the delay cell clkdlybuf4s15_1, which adds about 0.5 ns at every port, so BUFFER_PORTS_ARGS names buf_2 instead.

## Constraints

The code inputs come from the input latches, which update at the falling edge of clk_int, and the switch drivers take sel at the next rising edge. The combinational decode therefore has the low phase of the 50 MHz clock. The walk synchroniser flops clock on the falling edge too, so in both modes sel changes only in the low phase and the drivers take it half a period later.

| Port | Constraint | Reason |
|---|---|---|
| clk | 20 ns period, 0.15 ns transition, 0.1 ns uncertainty | the clock gate's output edge is 90 to 183 ps, and the uncertainty covers skew between the decoder's clock pin and the drivers' |
| code[7:0] | input delay against the falling edge, 1.2 ns max and 0.25 ns min, driven by inv_1 | clk_int to Q of the drawn latch row, 0.53 ns (ff_hot) to 1.15 ns (ss_cold) from its own testbench (`signoff run signoff/latch_row.toml` on 2a99a91), and a latch output inverter of about inv_1 strength; the minimum keeps the schematic latch's 0.28 ns at ff_hot |
| sel[18:0] | output delay against the rising edge, 0.3 ns max and -0.2 ns min, 20 fF load | driver set-up taken as 0.3 ns and the driver's hold of 0.2 ns, with 1.5 fF of driver pin and the wiring across the macro |
| walk, widx[4:0] | input delay 0 against the rising edge (the synchroniser's first stage takes them at the falling edge), max delay 5 ns ignoring clock latency, no hold check, driven by buf_2 | both enter two-flop synchronisers, so only a bound on the wire to the first stage is kept |
| rst_n | as walk and widx, so recovery has the 5 ns bound and removal is not checked | when the reset is released, each flop either has its reset value at D or is a synchroniser's first stage, so a release near the edge delays walk mode by one clock at most |

The hold check at sel sees half a period. Both the code path and the walk path launch at the falling edge, so no sel change comes near the rising edge at which the drivers sample. An earlier revision registered the walk state on the rising edge, and its hold slack at sel was 0.105 ns at fast against a driver hold that no testbench had measured.

The driver and latch figures are those of the design note Switch driver, input latch and clock gate (Results).

## Corners and derate

| Corner | Liberty | Use |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | repair in the flow, setup and hold |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | repair in the flow, setup and hold |
| typical | sky130_fd_sc_hd__tt_025C_1v80 | power only |

The flow gets CORNERS = slow fast with SLOW_LIB_FILES and FAST_LIB_FILES from the kit's libs.ref, so it repairs at both corners, with a setup and hold margin of 0.1 ns. The SDC sets a derate of 0.95 early and 1.05 late on cell and net delays, so every step of the flow and every timing session applies it.

flow/slack.tcl times the routed decoder once for each corner, with that corner's Liberty alone, the flow's 6_final.odb, 6_final.sdc and 6_final.spef. The SPEF comes from the flow's OpenRCX extraction, which has one set of rules on this platform, so both corners see the same parasitics. The session fails unless check_setup is clean. The slack figure of a corner is the lower of its worst setup slack and worst hold slack over every path group, the 5 ns bounds included. The derate figure is read back from the timer by writing its SDC and reading every set_timing_derate line, and is the smallest of the four derates (cell and net, early and late) at either corner. A derate line of any other form fails the run.

route_violations is the last violation count in the detailed router's log (5_2_route.log), which must equal the number of entries in its report (5_route_drc.rpt). A missing log, report or count fails the run.

## Results

The figures below come from `signoff sim signoff/tresdac.toml flow` at the revision that moved the walk synchroniser to the falling edge, on the routed decoder (sky130hd, OpenROAD 26Q2, Yosys 0.69).

| Figure | Value | Limit |
|---|---|---|
| route_violations | 0 | at most 0 |
| setup_slow_ns | 4.3953 | |
| hold_slow_ns | 1.4526 | |
| slack_slow_ns | 1.4526 | at least 0 |
| setup_fast_ns | 4.8459 | |
| hold_fast_ns | 0.4229 | |
| slack_fast_ns | 0.4229 | at least 0 |
| derate_pct | 5 | at least 5 |
| power_mw | 0.0762 | at most 0.2 (decoder_power) |
| cpu_s | 98 | |
| wall_s | 84 | |

The worst setup slack at both corners is on the 5 ns bound from widx to its first synchroniser stage. The worst path to sel at the slow corner, walk_sync[1] to sel[4], has 6.16 ns of slack against the rising edge half a period after its launch. The worst hold path is widx_meta[1] to widx_sync[1], between two flops of the synchroniser. Both corners show no route violation.

The bench took 98 s of CPU time and 84 s of wall time with two threads (NUM_CORES = 2). The goal macro_power_mw also needs the function bench and was not judged in this run.

## Power

flow/power.tcl loads the typical Liberty (tt_025C_1v80, 1.8 V) with the routed decoder and its SPEF, sets the input activity and writes the report 6_power_tt.rpt beside the flow's reports. The clock runs at 50 MHz with two transitions a period. The code activity is that of a 4.9 MHz full-scale sine at 50 MS/s, counted over 500 samples (49 whole periods) of the codes that the function testbench uses (sine_codes in tresdac/stimulus.py). walk and widx are held low and rst_n high.

| Input | Transitions per clock | Duty |
|---|---|---|
| code[0] | 0.532 | 0.498 |
| code[1] | 0.428 | 0.498 |
| code[2] | 0.540 | 0.498 |
| code[3] | 0.548 | 0.498 |
| code[4] | 0.508 | 0.498 |
| code[5] | 0.316 | 0.498 |
| code[6] | 0.468 | 0.498 |
| code[7] | 0.196 | 0.502 |
| walk, widx[4:0], rst_n | 0 | static |

| Group | Internal (uW) | Switching (uW) | Leakage (uW) | Total (uW) |
|---|---|---|---|---|
| sequential | 24.5 | 0 | 0.0002 | 24.5 |
| combinational | 11.4 | 20.2 | 0.0002 | 31.6 |
| clock | 13.0 | 7.1 | 0 | 20.1 |
| total | 48.9 | 27.3 | 0.0005 | 76.2 |

The figure is an estimate. OpenSTA propagates the input activity through the logic as probabilities, so glitches in the decode are not counted, and the 20 fF on each sel output stands in for the driver pin and its wiring. The decoder runs in XSPICE in the transistor benches and draws no current there, so the row decoder_power carries this figure, and the goal macro_power_mw adds it to the transistor power row against the specification's 5 mW.
