# Design failures

Each entry gives what was seen, its cause and the fix. Figures are from the schematic.

## Unit current 35 % low at ss_cold

The first zunit run at ss_cold gave 2.58 uA a unit against 3.97 uA at tt, so full scale fell to
0.66 mA while every specification row still passed. The NMOS switch that opens the IREF path in
power-down was 4 um wide at minimum length. At 1.62 V and -40 C, with its source on the mirror gate
at 0.69 V, its body effect left too little gate drive for 64 uA, and the bench mirror was pushed into
triode. The switch is now 32 um in four fingers, and the unit current at ss_cold is 3.75 uA. The
remaining 6 % comes from the drain voltage of the sinks (0.33 V at VBP) against the diode's 0.70 V.
The inl bench prints the full-scale current, and the row full_scale holds it within 10 % of 1.020 mA.

## Common-source node too high for the cascode

With the switch wells on VDDA, a 1 um pfet_01v8_lvt switch put the common-source node at 0.85 V at
ss_cold, because the body effect raised its threshold by about 0.25 V. A code change lifts the node
further, towards the cascode's source at 1.24 V. The switch wells are tied to the common-source node
of their cell, which brings the node to 0.73 V at ss_cold.

## Bench reference mirror in triode

The first bench mirror (16 um by 2 um) could not carry 64 uA at ss_cold, where its diode needed more
than the 1.62 V supply. It is now 64 um by 1 um in eight fingers. This is a bench fault, not a macro
fault, but it hid the switch fault above for one run.

## Driver leakage in power-down

The first switch driver, input latch and clock gate used pfet_01v8 at minimum length, which leaks
about 200 nA per um at ff_hot. The macro would have drawn about 24 uA in power-down. Every PMOS of the
three cells is now pfet_01v8_hvt, and one driver leaks 7.4 nA at ff_hot.

## Lost decoder inputs in d_cosim

With ngspice's stock Verilator shim, d_cosim dropped an input edge that came a fraction of a
picosecond after another one (code 128 decoded as 0 when code7 rose 0.07 ps after code6 fell). The
stock shim reports outputs in the middle of replaying queued inputs and then throws the rest of the
queue away. The decoder is built with its own shim (rtl/decoder_shim.cpp), which reports outputs
only once the model has caught up with the simulator's time. The decoder bench passes at every corner
with delays from 1 ps to 1 ns.

## Run time of the whole macro

The first step bench took 9 minutes for 290 ns, because a 20 ps print step also capped the time step.
The benches now print at 0.1 ns with a 0.5 ns cap on the step, which the edges still shorten, and use
the KLU solver, which halved the time again. The same bench now takes about 1.5 minutes.

## Walk figure read one cycle early

The first walk run read the normal-mode step of each cell pair one cycle early, so it compared the
walk current with the step of the previous code. The post-processing now reads each code one cycle
after its launch, as in every other bench.

## Wake measured against its own tail

The first wake figure took each output's final value from the end of the same record. A check run
with VBP held at VDDA from the start read 0 ns, because the outputs sat at zero both after release
and at the end. The reference is now each output's settled mid-code value before power-down entry.
A check run with an extra pull-up held on VBP after release then fails the row, as it must.

## Full-scale gain that followed the corner

The first bias mirrored IREF into four plain NMOS sinks whose drains sat at VBP, 0.33 V at ss_cold
and 0.92 V at ff_hot, while the reference diode's drain sat at its gate near 0.70 V and 0.5 V. The
sinks stayed in saturation, so channel-length modulation alone set the gain: full scale came out
5.3 % under 255/16 times IREF at ss_cold and 3.1 % over at ff_hot. The sinks are now self-cascode
pairs with lvt cascodes, so every bottom drain sits near 0.2 V whatever VBP does, and the gain error
is under 0.4 % at the four corners. The first repair drew the PMOS diode as one device of 64
fingers, and it still missed by 0.6 % at ss_cold, because the kit shifts a device's corner
threshold by its total width; the diode is now 64 copies of the unit's own devices.

## Headroom probes that an extracted array would lose

The step and zunit decks read the saturation margins of one unit through device probes into
current_array. An extracted netlist renames its devices, so once the array carried its layout every
such probe would have voided its run. The zunit deck now reads the margins from terminal behaviour:
how far the cell line or the cascode gate can rise before the unit loses 1 % of its current.

## Model DC deck took a minute

The first DC block deck of the model steered one cell at a time to OUTP through behavioural gate
sources and swept the cell index with both outputs held. Each step switched two cells at once, and
ngspice needed about 1.5 s of iterations a point, 64 s for the 38 points at tt. The deck now steers
every cell to an OUTP of its own, each held through its own source at one voltage, so two DC points
give all 19 currents and conductances in 6 s.

## Model sine record one period late

The first sine record of the model testbench started its period means one clock late, so sample n
held the output of sample n + 1 (0.141 V where code 128 gives 1 mV). Each period is now read in the
same loop that launches the next code, and the record starts eight samples early, so its first
recorded edge is its own wrap.

## Model parameters unread in Icarus

The model read its parameter names into a string and chose with a case statement, which Icarus 13
rejects at run time (operand width mismatch). The names are now read into a bit vector and compared
one by one, and an unknown name stops the run.

## Switch row output shorted to the substrate

The first switch row with its drain lines moved outward failed LVS with OUTN and VSSA as one net. In the
last slot the further drain line's met1 stubs reached the p-tap strip at the row's right edge, which sits
0.31 um inside the row. DRC saw no spacing fault because the shapes overlapped. The drain lines now stop
0.22 um short of that strip.

## Cell line over its budget in the switch row

The first drawing added 27 fF to the line of cell 16 against the 18 fF left by the array (131.6 fF of 150),
and 220 fF to each output bus against 150 fF. The drain and source lines ran side by side 0.15 um apart on
met2 with the gate line GN among them, and the generator's n-well also covered the gate contacts. The cell
line now runs on met3 above the column, one drain line runs over the diffusion and the other 2 um away, GN
runs on the far side of GP, and each pair is flattened so its well stops 0.18 um from the diffusion. Cell 16
now gets 16.3 fF (147.9 fF in all) and the buses 137.5 and 133.8 fF.

## Output pole at ff_hot

With the lines above, the extracted row gave 0.305 ns at ff_hot against 0.30 ns, while every other corner
stayed under 0.23 ns. At ff_hot every switch that is on runs deep in triode, so its gate and the whole
common-source node load OUTP, and the schematic alone gives 0.239 ns. Cutting each well back to its diffusion
brought 0.299 ns, narrower buses and wider drain-line spacing 0.297 ns, and the short load segments below
0.294 ns.

## Load segments too long

The first load had each resistor as two parallel segments of 500 ohm, 7.54 um long. The kit's model gives
res_high_po a capacitance to the substrate in proportion to its body, five times that of the single 3.12 um
resistor, which pushed the switch row's ff_hot pole to 0.300 ns. Each load is now two segments of 125 ohm in
series, 0.92 um long.

## No via1 on the resistor's contacts

Magic wrote no via1 where the met2 strap of the load crossed the generator's end contacts, and reported
only "16 problems occurred" in its log, so LVS found the two halves of Rp open. The strap now runs below the
segments and reaches each pad through met1.

## Copy switch starved the reference at ss_cold

The first release path steered IREF into its replica through an NMOS switch of 8 um. At ss_cold,
with its source near 0.8 V, the switch dropped 0.8 V and the pin rose to 1.58 V, 40 mV under the
bench supply, so the bench mirror fell into triode and the replica ran on a fraction of 64 uA. NG was
lifted to 60 mV under its operating point and the wake took 123 ns. The copy switch is now the size
of the IREF switch (32 um in four fingers), and the pin stays at 0.81 V during the window.

## IREF pin floated at the end of the release window

The IREF switch and the copy switch were driven from the same RC edge through one inverter each.
The NMOS switch into NG needs its gate about 1.3 V high before it carries 64 uA, while the copy
switch opened as soon as the window signal crossed mid-supply. For about 5 ns neither conducted, the
pin rose to the bench supply, and its charge landed on NG when the IREF switch closed. The ramp is
now squared by three inverters, and the copy switch opens two gate delays after the IREF switch
closes.

## Follower gate charge pulled NG down at the end of the window

The NG follower was first switched off by pulling its gate (LIFT) from 1.3 V to ground. Its gate to
source capacitance took about 0.13 pC out of NG, a 13 mV dip that the reference stack alone then
restored with a time constant near 15 ns, and the wake stayed near 100 ns at ss_hot. The follower is now
opened at its drain by a PMOS switch, and LIFT is discharged in power-down only.

## NG lifted above its operating point at tt

A follower of nfet_01v8_lvt at L = 0.15 um gave NG 13 mV above its operating point at tt (a
full-scale overshoot of 23 %) and 9 mV under it at ss_cold. Its drain sits at VDDA and the diode
that sets LIFT at one gate-source voltage, so drain-induced barrier lowering moved it with the
supply. The follower and its diode are now L = 0.35 um, where NG stays between 6 mV under and
13 mV over its operating point.

## VBP pull-down overshot the operating point

With a current gain of 80 from the replica shortfall to the pull-down, VBP fell past its operating
point by 30 mV at tt, because the mirror nodes lag by about 2 ns while the approach took about
1.4 ns. The gain is now 40.

## Wake overshoot at ff_hot

At ff_hot each output rose to 154.5 % of its settled mid-code value about 25 ns after the release,
because the VBP pull-down let go only 33 mV above VBP's operating point while VBP fell at about
70 mV/ns, and the sense mirror's nodes took about 2 ns to turn Mpull off. VBP fell 67 mV below its
operating point. The sense mirror at L 0.15 also leaked 2 uA there, a standing 30 uA in Mpull. The
quarter sink now mirrors IREF's copy instead of NG, seven sense units set the bound at 57 % of a
unit's current, Mpull is half as wide and the sense mirror is L 0.5. VBP comes down from above and
the peak is 100.1 % at worst (see the design note Bias).

## Driver row skew from the local clocks

The first extraction of the drawn driver row (layout/driver_row.tcl) gave 26.6 ps of skew at tt, read at
the GP and GN crossing, against 4.1 ps on the schematic. Every driver whose sp fell crossed 15 to 25 ps
later than one whose sn fell. ckb and ckt ran 0.5 um from sn and sp, and sn coupled 0.81 fF to ckb and sp
0.96 fF to ckt. Since ckb falls and ckt rises at the clock edge, the coupling sped the fall of sn and
slowed that of sp. The predriver outputs a and b of neighbouring drivers also coupled 0.94 fF across the
slot boundary. The clock tracks now run in the middle of the slot with supply shields beside them, and a
and b leave the predrivers 1.08 um inside the slot with a shield between slots, which brought each of
these couplings to 0.2 to 0.3 fF and the skew to 8.5 ps at tt.

## Driver row crossing time unstable at ss_cold

With the crossing as the time marker, the extracted row read 280 ps of skew at ss_cold, 8.5 to 17 ps at
the other corners. Both outputs sit near VSSD together after the falling one arrives, and the output about
to rise is kicked up to 0.1 V below VSSD by its own pull-down. At one edge the falling output met the kicked
one on its way down, at the other it met it only when the rising output recovered, 0.25 ns later. The
testbench now reads each switching where the falling output passes VDDD/2, and keeps the crossing only for
its voltage.
