# Switch driver, input latch and clock gate

The three digital leaf cells are static CMOS in nfet_01v8 and pfet_01v8_hvt, every device at L = 0.15 um. Every PMOS is the high-threshold device because the standard pfet_01v8 at minimum length leaks about 200 nA per um at ff_hot (see Design failures). Devices wider than 4 um are split into fingers of at most 4 um. The schematics carry the reason for each size beside the device.

| Cell | Ports | Devices |
|---|---|---|
| switch_driver | D CLK GP GN VDDD VSSD | 42 |
| input_latch | D CLK Q VDDD VSSD | 26 |
| clock_gate | CLK PD CLKI VDDD VSSD | 30 |

## Switch driver

The driver is a master-slave flip-flop that updates on the rising edge of CLK, followed by a cross-coupled NOR output stage. A captured 1 drives GP low and GN high.

The master is a clocked inverter from D with a clocked keeper, open while CLK is low. Its two nodes m1 (D inverted) and m2 (D) write the two slave nodes at once through clocked inverters: sn from m2 and sp from m1. The NMOS of each slave write is gated by CLK itself, so the node that falls starts to fall at the clock edge rather than two inverter delays later. Two clocked keepers hold sn and sp while CLK is low. Inverting predrivers give a = not sn and b = not sp.

The output stage is GP = NOR(a, GN) and GN = NOR(b, GP). The output that falls is pulled down by a 4 um NMOS as soon as its predriver rises. The output that rises has only two 3 um hvt PMOS in series, one of them gated by the other output, and its own cross NMOS (gated by the other output) holds it low until the falling output is below the NMOS threshold. The falling output therefore reaches ground before the rising one leaves it, and both switch gates sit low together for 0.1 to 0.2 ns. Both PMOS switches conduct through the change, so the common-source node dips by about 0.1 V and rises by less than 8 mV. The crossing is within 20 mV of VSSD at every corner.

The rising output is deliberately slow. It reaches VDDD/2 0.10 to 0.22 ns after the crossing, which is the time the off-going switch takes to turn off.

| Group | PMOS W (um) | NMOS W (um) |
|---|---|---|
| local clock, ckb and ckt | 1.5, 1.0 | 1.0, 0.5 |
| master write, inverter and keeper | 0.84 | 0.42 |
| slave write, each of two | 2.0 | 1.2 |
| slave keeper, each of two | 0.84 | 0.42 |
| predriver, each of two | 2.5 | 1.2 |
| output NOR, each of two | 3.0 and 3.0 in series | 4.0, and 0.42 cross |

The master closes two inverter delays after the rising edge while the slave opens at the edge, so D must hold for about 0.2 ns after the rising edge. D comes from the decoder about 2 ns after the falling edge, which leaves about 8 ns of setup margin and 12 ns of hold margin.

## Input latch

The input latch is a falling-edge master-slave flip-flop with clocked inverters and clocked keepers and no dynamic node, so it keeps its code with the clock stopped. The master is open while CLK is high. The slave write PMOS and the slave keeper NMOS are gated by CLK itself, so the slave opens at the falling edge. An output inverter (1.5/0.75 um) drives Q from the slave node. Every other device is 0.84/0.42 um. D must hold for about 0.2 ns after the falling edge, and the testbench changes it 2 ns after the rising edge.

## Clock gate

The clock gate is an integrated clock-gating latch holding the enable (not PD) followed by CLKI = ck2 AND en and a three-stage buffer. A chain of four minimum inverters gives ck1 to ck4 from CLK. The latch write is a clocked inverter from PD with three devices in each stack. Its PMOS path is gated by CLK and ck4, and its NMOS path by ck1 and ck3. The latch therefore shuts at the rising edge before ck2 rises, and opens after the falling edge only once ck2 has fallen. PD can change at any phase without cutting or adding a clock pulse, and with PD high CLKI stays low.

The enable inverter trips low (P 0.42, N 1.0 um) and the AND gate trips high (P 3.0, N 0.42 um), so that an enable left between the rails by a PD edge at the clock edge keeps CLKI low until the latch decides. A DC sweep of the two stages alone gave trip points of 0.65 and 0.73 V at ss_cold and 0.80 and 1.04 V at ff_hot. The buffer tapers by about four (2.5/1.2, 10/5 and 40/14 um) into 250 fF.

## Testbenches

Both testbenches are in the configuration benches/blocks/blocks_digital.toml and run with `signoff sim benches/blocks/blocks_digital.toml BENCH --corner CORNER`. CLK (50 MHz), PD and every D come from PULSE or PWL sources with 100 ps edges through sky130_fd_sc_hd__buf_2.

The driver testbench runs CLK through the clock gate into two drivers and one latch. Driver a carries the switch pair of a 16-unit cell (two pfet_01v8_lvt, W = 8 um, L = 0.35 um, 64 uA tail) and driver b that of a 1-unit cell (W = 0.5 um, 4 uA tail), each gate with 10 fF of wire and each switch drain with 250 ohm. The two drivers take opposite codes, as at the mid-code transition. The tail currents are ideal sources standing in for the unit sources. The rest of the internal clock load (17 drivers and 7 latches, about 110 fF of clock pins, the decoder clock pin and wiring) is one 240 fF capacitor, which brings the measured load to 253 fF. With the first-cut cells, real instances of all 24 cells gave the same clock load and edges within about 2 % but took 7 minutes per corner. A known code is clocked at 5 ns and 25 ns, driver a then changes from 0 to 1 at 45 ns and back at 65 ns, and the latch captures a 1 at 55 ns and a 0 at 75 ns. PD then rises and falls in the high phase, rises in the low phase, falls 0.4 ns before a rising edge and rises 0.2 ns after a falling edge. Every D changes at 200 ns with the clock stopped and PD high, and the static current is averaged from 230 to 260 ns.

The latch testbench drives four clock gates whose PD edges slide across the clock edges in steps of 20 ps (release and assertion near the rising edge, 26 steps each, and near the falling edge, 13 steps of 40 ps each), and one input latch whose D edge slides across the falling edge in steps of 20 ps.

| Figure | Meaning |
|---|---|
| cross_rise_v, cross_fall_v | GP and GN crossing voltage on a 0 to 1 and a 1 to 0 update, worst of the two drivers |
| delay_ns | driver CLK pin at 50 % to the crossing, worst of four |
| skew_ps | spread of the four crossing delays (both loads, both directions) |
| rise_half_ns | driver CLK pin at 50 % to the rising output at VDDD/2, worst of four |
| rail_mv | worst distance of an output from its rail about 18 ns after an update |
| cs_rise_mv, cs_dip_mv | common-source node of the 16-unit cell, above and below its settled value during an update |
| cin_d_ff, cin_clk_ff | driver pin charge over one edge divided by VDDD |
| cin_latch_clk_ff | the same for the latch CLK pin |
| clk_load_ff | charge delivered by the clock gate over a rising edge divided by VDDD |
| clki_rise_ps, clki_fall_ps | CLKI 10 % to 90 % |
| gate_delay_ns | buffered CLK to CLKI, both at 50 % |
| gate_ok | 1 if CLKI stays low with PD high, no pulse is cut, and the first edge after a release is within 20 ps of a normal one |
| hold_ok | 1 if no driver output and no latch output follows a D change with the clock stopped |
| latch_clk_q_ns | latch CLK falling to Q, both at 50 %, worst of both edges, 20 fF and one kit inverter on Q |
| idd_pd_na | static current of one clock gate, one driver and one latch with the clock stopped and PD high |
| gate_tests, gate_runts | clock pulses checked in the sweep, and those neither absent nor whole |
| gate_late_ps | worst delay of a whole pulse in the sweep beyond the earliest one |
| latch_runts | latch outputs not settled within 2 ns, or crossing half supply and returning |

## Results

Schematic, estimated wire loads, no mismatch. Driver testbench except the last four rows, which are from the latch testbench.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cross_rise_v (V) | 0.008 | 0.003 | 0.008 | 0.017 |
| cross_fall_v (V) | 0.008 | 0.003 | 0.008 | 0.017 |
| delay_ns | 0.26 | 0.43 | 0.37 | 0.21 |
| skew_ps | 4.2 | 4.5 | 7.6 | 6.5 |
| rise_half_ns | 0.38 | 0.65 | 0.54 | 0.31 |
| rail_mv | 0.000 | 0.000 | 0.001 | 0.005 |
| cs_rise_mv | 3.8 | 1.5 | 4.5 | 7.2 |
| cs_dip_mv | 108 | 97 | 120 | 128 |
| cin_d_ff | 1.50 | 1.32 | 1.47 | 1.65 |
| cin_clk_ff | 5.36 | 5.06 | 5.28 | 5.67 |
| cin_latch_clk_ff | 2.48 | 2.33 | 2.44 | 2.62 |
| clk_load_ff | 253 | 252 | 253 | 254 |
| clki_rise_ps | 119 | 183 | 149 | 133 |
| clki_fall_ps | 90 | 105 | 126 | 91 |
| gate_delay_ns | 0.51 | 0.80 | 0.76 | 0.44 |
| gate_ok | 1 | 1 | 1 | 1 |
| hold_ok | 1 | 1 | 1 | 1 |
| latch_clk_q_ns | 0.35 | 0.56 | 0.52 | 0.28 |
| idd_pd_na | 2.3 | 2.5 | 3.9 | 19.3 |
| gate_tests | 104 | 104 | 104 | 104 |
| gate_runts | 0 | 0 | 0 | 0 |
| gate_late_ps | 315 | 222 | 181 | 86 |
| latch_runts | 0 | 0 | 0 | 0 |

At ff_hot the static current splits into 8.4 nA for the clock gate, 7.4 nA for a driver and 3.5 nA for a latch, so the 19 drivers, 8 latches and the gate of the macro draw about 0.18 uA in power-down.

Both testbenches were also run once at the crossings of the ranges, with `--at` on a corner: ff at 125 C and 1.62 V, ss at -40 C and 1.98 V, and ff at -40 C and 1.98 V. The crossing stayed under 11 mV, the delay under 0.30 ns and the skew at most 8.1 ps, gate_ok, hold_ok and the sweeps passed, and idd_pd_na was 14.5 nA at the first.

None of these figures has a row in the limits file.

## Design failures

Power-down leakage. The first cut used pfet_01v8 at L = 0.15 um and drew 4.5 uA in one clock gate, driver and latch at ff_hot (3.0, 0.81 and 0.73 uA), about 24 uA for the macro against the 10 uA that the power-down budget of the Tresdac architecture (Budgets) gives the latches, drivers and clock gate. The minimum-length pfet_01v8 leaks 206 nA per um at ff_hot, against 0.94 nA for pfet_01v8_hvt and 0.2 nA for nfet_01v8. Every PMOS was changed to pfet_01v8_hvt, and idd_pd_na fell to 19 nA.

Driver delay with hvt devices. With the hvt PMOS, a 6 um pull-down and 3.0/0.6 um predrivers the delay reached 0.85 ns at ss_cold, over the 0.8 ns budget. The crossing waits for the predriver of the rising side to fall, and that predriver waited for its slave node to rise through two series 0.84 um hvt PMOS. The slave write PMOS was widened to 2.0 um, the ckb inverter to 1.5/1.0 um and the predriver NMOS to 1.2 um, which gave 0.43 ns.

Load skew. With a 6 um pull-down and 3.0/1.5 um predrivers the skew reached 28 ps at ss_hot (under 9 ps at the other corners), and the 0.5 um driver crossed 15 ps later on one edge than on the other. The output about to rise is kicked about 0.1 V below ground through the gate-drain capacitance of its own pull-down, and a crossing only a few mV above ground moves with the kick. A 4 um pull-down alone did not help. With 2.5/1.2 um predrivers and a 1.2 um slave write NMOS the skew is 7.6 ps at ss_hot.

Clock gate edges. With the hvt PMOS a 28/12 um final stage gave a 156 ps rise into 250 fF at tt. It is now 40/14 um, 119 ps.

## Special cases

A PD edge within about 0.3 ns of the rising clock edge can leave the enable latch undecided for a while. The sweep never produced a partial pulse, but the clock pulse of that cycle can come late, by up to 0.32 ns at tt. Such a cycle is the first one of power-down or the first one after it.

The sweep of the input latch found that a D edge within a few ps of the falling edge can dip an output that keeps its value by up to 0.22 V at ff_hot, because the slave opens on CLK before the master has shut. The output never crosses half supply, and in the macro D never changes near that edge.

Not run: mismatch, extracted layout and a full macro with these cells.
