# Current array layout

The current array is drawn in Magic by layout/current_array.tcl, which places one unit cell on every site
of the 18 by 18 grid in the order of the array plan and routes the 19 cell lines, VBP, VDDA and VSSA.
`make layout` writes build/layout/current_array.gds and its .mag views, and `make build` runs it. The
configuration signoff/current_array.toml checks the drawing (DRC, LVS, extraction) and runs the zunit bench
on the extracted array at the four corners.

![current_array as drawn](../plots/current_array_layout.png)

The picture is made by `make layout-plot` (layout/plot_array.py) from the GDS, with the kit's layer colours
for the wells, diffusion, poly, li and met1 to met4. The cell pins are at the bottom edge.

## Unit cell

The unit cell, unit_source, is 4.0 um wide and 9.6 um tall and is drawn once. Both devices come from the
kit's pfet_01v8 generator with `guard 0` and one gate contact each. They stand side by side with their
gates vertical, and both channels start 0.65 um above the cell's lower edge.

| Device | W / L (um) | Channel centre (x, y in um) | Gate contact |
|---|---|---|---|
| source | 4 / 1.4 | 1.30, 2.65 | top, to the gate stub |
| cascode | 8 / 0.5 | 3.20, 4.65 | bottom, by via to the VSSA track |

Three met1 stubs run up the cell: the VDDA stub from the source's outer diffusion to the rail, the gate
stub from the source's gate contact up across the VDDA and VBP tracks, and the drain stub over the whole
cascode drain. A met1 bridge joins the source drain to the cascode source (node mid). The cell's met2
tracks run across its full width, so the units of a row join into continuous tracks.

| Track | Layer | Height in the cell (um) | Width (um) |
|---|---|---|---|
| VSSA, cascode gates | met2 | 0.33 | 0.32 |
| cell lines, one a cell present in the row | met2 | 1.10 to 6.70 | 0.32 |
| VDDA | met2 | 7.50 | 0.50 |
| VBP | met2 | 8.30 | 0.32 |
| VDDA rail over the n-tap strip | met1 | 8.92 to 9.54 | 0.62 |

Every unit has the same orientation and the same stubs. A site differs only in two via1: the gate via
drops on the VBP track (or on VDDA for a dummy), and the drain via drops on its cell's track (or on VDDA
for a dummy). The VDDA and VSSA tracks and their vias belong to the cell itself. The VBP track and the cell
tracks are drawn per row in the top cell.

## Site order

The array plan is the one source of the order. `python3 -m tresdac.array_plan --sites
build/layout/sites.txt` writes the plan as one line a site (row, column, owner), and the script reads that
file. Row 0 is at the top, as in the site map of spice/current_array.spice, so the site in row r and
column c has its lower left corner at x = 4.0 c, y = 9.6 (17 - r) um. Each instance carries the name of its
netlist instance (xu_r01_c06 and so on). The outer ring of sites and the core site in row 16, column 6 are
dummies, with gate and drain on VDDA.

## Wells and taps

All units share one n-well, which reaches 0.3 um beyond an n-tap ring round the array. Each unit also has
an n-tap strip under its VDDA rail, so no point of the well lies more than about 5 um from a tap. A
p-substrate tap ring on VSSA surrounds the well. The VSSA tracks of every row end on it at both sides, and
the VSSA pin is on its lower side.

## VBP

The VBP track of each active row (rows 1 to 16) runs the full width of the array and ends at both sides
on a met3 spine, 1 um wide, just inside the n-tap ring. The two spines rise to a met4 bar along the top
edge, which carries the VBP pin, so every gate line is fed from both ends. The dummy rows carry no VBP
track.

## VDDA grid and its drop

Each row has its met1 rail and its met2 VDDA track in parallel, joined at every unit by the VDDA stub and
its via. At each end of a row both reach a via stack on the n-tap ring and a VDDA spine of met3 and met4,
3 um wide, over the ring. The spines meet a met3 bar, 3 um wide, along the top, which carries the VDDA pin.

The array draws its full 1.02 mA at every code, because the switches only steer it, so the drop is static.
Magic's resistance extraction of this drawing was solved at DC with 4 uA drawn from the source of each of
the 255 active units and the VDDA pin held. The drop from the pin is 0.72 to 0.94 mV. This was a single
run of signoff's pex with `parasitics = "rc"` in a scratch configuration. The configuration itself keeps
capacitance only. The parts are about 0.32 mV along the top bar (0.51 mA each way through 40 um of 3 um
met3 at 0.047 ohm/sq), 0.35 mV down a spine to its far end (met3 and met4 in parallel, 176 um, with the
current leaving evenly along it) and 0.07 mV along a row (64 uA fed from both ends).

The source's gm at 4 uA is 36.8 uS at tt (VBP 0.600 V). One LSB is one unit current, 4 uA, or 0.4 % of
full scale. The worst drop therefore lowers a unit's current by 35 nA, which is 0.87 % of an LSB. Most of
that is common to every unit and only scales full scale. The spread between units is 0.23 mV, which is
8.4 nA or 0.21 % of an LSB. Summed per cell, it gives at most 0.16 % of an LSB on a unary cell and
0.26 % of an LSB of INL at the segment codes.

## Cell lines

Each cell line is a met2 segment on the cell's track in every row that holds its units, with a met3 trunk
down to a pin at the bottom edge of the array. The segment spans the drain stubs of the cell in that row
and the trunk. The trunk starts at the cell's topmost segment and takes one via2 on each segment.

- Trunks lie at a pitch of 2.4 um about the array's axis. The lines with the most wire take the middle
  places, where they need no extra segment, and the shortest lines take the outer places.
- The cells present in a row (six to eight) spread evenly over the track range of 1.10 to 6.70 um. Short
  and long segments alternate, so that long segments do not lie side by side.

A tighter first version, with trunks at a 0.8 um pitch and tracks packed at 0.8 um, gave 107 to 138 fF
on a unary line.

## Area and extracted figures

Figures from `signoff run signoff/current_array.toml` on this revision, which ended in SIGNOFF PASS (DRC
in the kit's KLayout deck and in Magic's full rules, LVS with 648 devices and 22 ports, extraction, the
zunit row at four corners and the fault layout_strap). Extraction is capacitance only.

| Figure | Value |
|---|---|
| area_um2 (84.05 by 186.8 um; the grid of sites is 72.0 by 172.8 um) | 15,701 |
| wiring_fF, all nets | 4,532 |

| zunit bench, extracted array | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| zunit_mohm (at least 16.4) | 1101 | 689 | 563 | 1753 |
| unit_ua | 3.988 | 3.956 | 3.761 | 4.175 |
| full_scale_ma | 1.017 | 1.009 | 0.959 | 1.065 |
| margin_source_v | 0.27 | 0.24 | 0.12 | 0.41 |
| margin_cascode_v | 0.82 | 0.65 | 0.60 | 0.97 |

At tt the schematic gives 1107 Mohm and 3.977 uA a unit (`signoff sim signoff/current_array.toml zunit
--corner tt --schematic`).

The wiring capacitance of each line was summed from the extracted netlist of that run
(build/signoff/current_array/netlists/current_array.spice). It includes the coupling to every other net.
The column "cell lines" is the part to the other cell lines, and "mid" is the part to the units' own
mid nodes.

| Net | Total (fF) | cell lines | VDDA | VSSA | VBP | mid |
|---|---|---|---|---|---|---|
| VBP | 820 | 127 | 516 | 62 | | 116 |
| CELL0 | 30.5 | 10.2 | 7.4 | 6.4 | 3.5 | 2.9 |
| CELL1 | 40.5 | 16.2 | 10.6 | 5.6 | 4.6 | 3.5 |
| CELL2 | 51.6 | 20.0 | 17.7 | 3.4 | 4.0 | 6.4 |
| CELL3 | 67.7 | 27.0 | 22.2 | 4.3 | 4.6 | 9.6 |
| CELL4 | 113.4 | 41.3 | 29.9 | 14.2 | 6.5 | 21.5 |
| CELL5 | 122.4 | 45.4 | 37.3 | 10.7 | 7.4 | 21.6 |
| CELL6 | 124.3 | 53.9 | 32.3 | 8.1 | 8.1 | 21.9 |
| CELL7 | 104.8 | 39.5 | 29.5 | 9.5 | 5.8 | 20.5 |
| CELL8 | 109.7 | 43.6 | 30.0 | 9.4 | 7.4 | 19.3 |
| CELL9 | 108.0 | 44.1 | 30.5 | 7.2 | 7.5 | 18.7 |
| CELL10 | 103.7 | 37.0 | 29.4 | 9.9 | 6.2 | 21.3 |
| CELL11 | 108.7 | 42.6 | 33.3 | 7.5 | 7.8 | 17.4 |
| CELL12 | 123.3 | 53.5 | 32.3 | 8.4 | 9.5 | 19.6 |
| CELL13 | 104.9 | 36.5 | 34.6 | 9.6 | 6.3 | 17.9 |
| CELL14 | 110.2 | 38.1 | 34.7 | 10.1 | 7.3 | 20.0 |
| CELL15 | 103.2 | 43.5 | 27.4 | 7.2 | 7.2 | 18.1 |
| CELL16 | 131.6 | 46.0 | 40.4 | 13.0 | 8.0 | 24.1 |
| CELL17 | 116.3 | 49.3 | 30.4 | 8.4 | 7.2 | 21.0 |
| CELL18 | 120.6 | 47.5 | 30.4 | 12.5 | 8.4 | 21.8 |

The unary lines hold 103 to 132 fF (mean 114 fF), about 2.8 times the 40 fF that dac_core.spice assumed for
each of them before the array was drawn. VBP holds 0.82 pF against the 1 pF then assumed, besides the gates.
Those estimates are gone from dac_core.spice, which now holds only estimates for the wiring outside the drawn
array (50 fF on VBP and 10 fF on each cell line between the array's pins and the switch pairs). The spread between unary lines
follows from the plan. Summed over rows, the reach of a unary cell's drain stubs runs from 120 um (cell 15)
to 352 um (cell 16), because the quads that a cell is dealt lie on rows of different width. Making the lines
equal by adding wire to the short ones would raise every line to the longest. Each drain stub must span
every track height, and by the kit's met1 coefficients it adds about 1 fF a unit to its line.

## Design failures

**Drawing at twice its size.** The first GDS was 168 um wide, and LVS found 1642 nets against 346. Magic
reads `box values` in lambda (0.01 um) unless told otherwise, while the script converts um to internal units
(0.005 um). The generated devices came out at their true size and all hand-drawn shapes at twice theirs.
The script now sets `snap internal` first.

**Channels off their places.** DRC found difftap.3 and met1.2 at every unit. With one gate contact, the
generator centres its whole drawing on the origin, not the channel, so each channel sat 0.18 um off the
intended place. The cascode diffusion came within 0.19 um of the n-tap strip. The placements now allow for
the offset.

**Tap metal against the gate stub.** met1.2 remained at every unit. The tap strip's met1 reaches 0.1 um past
its diffusion, which brought it within 0.09 um of the gate stub. The tap's met1 is now the rail itself, and
the gate stub stops 0.17 um below it.

**Cell lines three times the estimate.** The first extraction gave 107 to 138 fF on a unary line. Half of it
was coupling to other cell lines, from trunks at a 0.8 um pitch and row tracks packed at 0.8 um. Spreading
the trunks to 2.4 um, placing them by line length and spreading each row's tracks brought the range to 103 to
132 fF. A wider trunk pitch gained nothing more (3.6 um gave 102 to 129 fF). What remains is set by the
reach of the plan's rows and by the drain stubs.

# Switch row layout

The switch row is drawn in Magic by layout/switch_row.tcl and holds the 19 switch pairs, the OUTP and
OUTN buses and the fan-out from the array's cell-line pins. `make layout` writes
build/layout/switch_row.gds, and signoff/switch_row.toml checks it (DRC, LVS, extraction) and runs the
output pole bench on the extracted row at the four corners.

![switch_row as drawn](../plots/switch_row_layout.png)

The picture is made by `make layout-plot-blocks` (layout/plot_array.py). The array's pins come in at the
top, the gate pins leave at the bottom into the driver row, and the two output buses run along the bottom.

## Slots and pairs

The row is 19 slots of 7.2 um, slot s spanning x = 7.2 s to 7.2 (s + 1) from the row's lower left corner.
The slots hold cells 1, 2, 13, 11, 10, 9, 17, 12, 6, 16, 5, 18, 14, 8, 4, 7, 15, 3, 0 from left to right,
the order of the array's cell-line pins. Each pair is one column of 1 um pfet_01v8_lvt fingers (L 0.35 um)
from the kit's generator, turned so that the gates run across the slot with their contacts on the left.
A unary pair has 32 fingers, 16 a side, and a binary pair of k units has 2 k. Every column starts at the
same height.

Every driver must see the load of a unary pair, or the binary drivers switch early (driver row layout note,
Skew attempts). A binary slot therefore holds a column of dummy gate above its pair's well: 1 um fingers of
nfet_01v8 at L 0.35 um from the same generator, whose sources and drains run on met1 to the VSSA strip at
the slot's right edge and whose gates go to GP and GN in the pairs' order (P N N P), half each. The dummy
sits in the substrate, so neither the cell line nor OUTP and OUTN carries any of it. spice/switch_row.spice
holds it as the subcircuit switch_dummy.

| Cell | Pair fingers | Dummy fingers on each of GP and GN |
|---|---|---|
| 0 | 2 | 5 |
| 1 | 4 | 4 |
| 2 | 8 | 5 |
| 3 | 16 | 3 |

The counts were set on the skew bench at ss_hot so that each binary driver falls with the unary ones, and
they hold at the other corners (Pole attempts below). The column starts 1.8 um above the pair's last
contact, which keeps its diffusion 0.41 um clear of the pair's well. The GP and GN lines of every slot run
as high as those of a unary slot.

Drains and sources alternate up the column. The drains take OUTP and OUTN in turn, so the fingers run
P N N P P N N P, and the two switches of a pair share every source. The column ends on a drain, and the
side of the end drains swaps from slot to slot, as does the side of the nearer drain line, so that both
outputs carry the same drain area and wiring over the row.

The column is flattened into the row, and its n-well is cut back to 0.18 um around the diffusion and the two
n-taps. The generator's own well also covers the gate contacts, which added about 30 % of well to every
cell line. Each well is tied to its cell line through an n-tap below and above the column (no diffusion lies
more than 15 um from a tap). A p-tap ladder on VSSA runs along every slot edge and across the row below and
above the wells.

| Line in a slot | Layer | x in the slot (um) | Runs |
|---|---|---|---|
| GN, from the gate contacts | met2, 0.4 um | 1.8 | down to a met1 crossing under GP near the bottom edge, then to its pin at 4.8 |
| GP | met2, 0.4 um | 2.4 | straight down to its pin |
| cell line (sources and n-taps) | met3, 0.4 um | 3.6 | over the column, up into the fan-out |
| nearer drain line | met2, 0.3 um | 4.18 | over the diffusion, down to its bus |
| further drain line | met2, 0.3 um | 6.2 | beside the column, down to its bus |

## Fan-out

The cell lines leave the row on met3 at the array's pin positions, x = 68.4 + (i - 9) 2.4 um for the i-th
slot, and reach the slot centres 7.2 i + 3.6 um through one met3 jog each. Cells further from the centre
turn on higher levels (1.2 um apart), so no line crosses another. The centre cell (16), whose array line is
the longest, runs straight down.

## Pins

| Pin | Layer | Place |
|---|---|---|
| CELL0 to CELL18 | met3, 0.36 um | top edge, x = 68.4 + (i - 9) 2.4 um |
| GP0 to GP18 | met2, 0.4 um | bottom edge, x = 7.2 s + 2.4 um |
| GN0 to GN18 | met2, 0.4 um | bottom edge, x = 7.2 s + 4.8 um |
| OUTP | met4, 1.6 um | bottom edge, x = 67.2 um, over the OUTP bus |
| OUTN | met4, 1.6 um | bottom edge, x = 69.6 um, over the OUTN bus (it crosses the OUTP bus) |
| VSSA | met1 | lower p-tap rung, left end |

The buses are met3, 0.6 um wide and 136.8 um long, at y = 1.2 um (OUTP) and 3.8 um (OUTN).

## Extracted figures

From `signoff run signoff/switch_row.toml -j 1` on the revision with the nfet dummies, which ended in
SIGNOFF PASS: no DRC error in either deck, LVS matched uniquely (106 devices on each side, 60 nets),
extraction, and the output pole row met at four corners. Extraction is capacitance only. The capacitance
of each net was summed from build/signoff/switch_row/netlists/switch_row.spice and includes the coupling to
every other net, the n-well of each pair and the intrinsic fringes of the generator's contacts.

| Figure | Value |
|---|---|
| area_um2 (136.8 by 41.8 um) | 5,724 |
| wiring_fF, all nets | 651 |
| OUTP | 137.5 fF (35.9 to VSSA, 23.1 to OUTN, 53.8 to the cell lines) |
| OUTN | 133.8 fF |
| GPk and GNk, unary slots | 11.1 to 11.9 fF |
| GPk and GNk, binary slots | 7.2 (cells 0 and 1) to 9.8 fF (cell 3) |
| cell line added, unary | 16.3 (cell 16) to 20.5 fF (cells 13 and 15) |
| cell line added, binary | 10.3 (cell 0) to 15.5 fF (cell 3) |

With the array's extracted lines, the worst cell line is cell 16 at 131.6 + 16.3 = 147.9 fF. The next are
cell 6 (141.1 fF) and cell 12 (140.7 fF). A binary slot's GP and GN lines carry fewer gate contacts than a
unary slot's, so they stay 2 to 4 fF lighter even though they run as high.

The output pole bench (benches/blocks/switch_row_pole.sp) feeds each cell line from a bench current source
of 4 uA a unit, holds every GP at 0 V and every GN at the supply, loads each output with the load schematic
and 0.2 pF, and drives a unit AC current into OUTP. The time constant is 1 / (2 pi f) at the frequency where
the impedance at OUTP has fallen by 3 dB. The bench's post script (benches/blocks/switch_row_lines.py)
prints the worst cell line that the row adds, read from the netlist of the run.

| pole bench | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| tau_ns (at most 0.30), extracted | 0.125 | 0.209 | 0.108 | 0.294 |
| tau_ns, schematic | 0.096 | 0.175 | 0.081 | 0.239 |
| r_out_ohm | 249.7 | 291.4 | 277.9 | 222.9 |
| common-source voltage, V | 0.551 | 0.539 | 0.740 | 0.391 |
| common-source spread over 19 cells, mV, extracted | 0.0001 | 0.0006 | 0.0000 | 0.0002 |
| common-source spread, mV, schematic | 0.00003 | 7.5 | 11.1 | 4.2 |

The schematic rows come from `signoff sim signoff/switch_row.toml pole --corner tt,ss_hot,ss_cold,ff_hot
--schematic` on this revision and equal those of the row before any dummy, because the nfet dummies
touch neither OUTP nor a cell line. The extracted row has every finger as its own 1 um device, so the
19 cells sit at one voltage, while the schematic's single device of 16 fingers runs a few mV from that of
1 finger at the slow corners.

The time constant is longest at ff_hot, although the load is lowest there. Every switch that is on runs in
triode, so part of its gate capacitance and the whole common-source node (well, taps, cell line, and any
gate tied to it) load OUTP through its channel. The drawn row leaves 2 % of margin against 0.30 ns. On
the extracted netlist at ff_hot, removing the cell lines' capacitance to VSSA (124 fF, mostly the wells)
would take 17.5 ps off the time constant, the buses' capacitance to VSSA 7.7 ps, OUTP to OUTN 5.4 ps and
OUTP to the cell lines 4.8 ps.

## Pole attempts

The first dummies, pfet_01v8_lvt on the cell line, put a unary cell's gate capacitance on each binary
cell's common-source node, and the binary pair's switch, on at full scale, shows it to OUTP. The wider the
pair, the lower its channel's resistance and the more of the dummy OUTP sees, so cell 3's 8 fingers a side
cost more than cell 0's 15 (4.4 against 0.6 ps on the schematic at ff_hot).

| Attempt | Change | tau_ns at ff_hot (at most 0.30) | skew_ps at ss_hot (at most 20) |
|---|---|---|---|
| 1 | 16 - k fingers of pfet_01v8_lvt on each of GP and GN of cell k, source, drain and body on the cell line, in the pair's well | 0.306, extracted, missed | 7.31 |
| 2 | the same dummies trimmed to leave each binary driver 8 um short of a unary pair's gate (7, 6, 4 and 0 fingers a side for cells 0 to 3), buses 0.3 um wide | 0.2997 with the trim and 0.6 ps less with the narrow buses, met by under 1 ps | 13.13 |
| 3 | nfet_01v8 on VSSA above the pair's well (5, 4, 5 and 3 fingers a side), the pair's well as before any dummy | 0.294, extracted | 6.59 |

The skew figures come from `signoff sim signoff/driver_row.toml skew --corner ss_hot -j 1` (driver row
extracted, switch row schematic). The time constant of the first and third attempts comes from `signoff run
signoff/switch_row.toml`. That of the second was not drawn: its trim was read from the deck that `signoff
sim signoff/switch_row.toml pole --corner ff_hot` wrote for the first attempt, with the removed fingers
deleted from its extracted netlist (0.3037 ns for a 4 um shortfall, 0.2997 ns for 8 um), and the narrow
buses from a drawn and extracted variant of the first attempt. Trimming the dummy cannot win the pole
back without giving up most of the skew, because the dummies that cost the pole most (cells 2 and 3) are
the ones that set the skew. The wiring changes tried gave under 1 ps: 0.6 ps for buses 0.3 um wide, and
0.15 ps for far drain lines moved 0.75 um towards the column, which turned most of their capacitance to
VSSA into coupling to the other output.

The third attempt moves the dummy's charge off the cell line. Its gate's C(V) differs from a switch's, so
its size is set by charge rather than by area. The table gives the gate charge of one 1 um finger at
L 0.35 um over each half of the driver's swing, from an AC sweep of the gate at 1 MHz in ngspice at the
kit's corner models, with the switch's source and body at the cell line's full-scale voltage and its
drain at OUTP's (0.23 to 0.25 V).

| Gate charge of one finger, fC | ff_hot, upper half | ss_hot, upper half | ss_cold, upper half | ff_hot, lower half | ss_hot, lower half | ss_cold, lower half |
|---|---|---|---|---|---|---|
| switch, pfet_01v8_lvt on the cell line | 1.40 | 0.93 | 1.07 | 1.19 | 0.90 | 0.74 |
| pfet_01v8_lvt, source, drain and body on VSSA | 2.01 | 1.62 | 2.06 | 0.95 | 0.77 | 0.99 |
| nfet_01v8, source, drain and body on VSSA | 3.02 | 2.38 | 2.42 | 2.16 | 1.54 | 1.35 |

The driver's falling output is timed at mid-swing, so the upper half counts most. There a switch's gate is
in weak accumulation or depletion, a pfet on VSSA is in accumulation, and an nfet is in inversion. The
nfet's charge is 2.2 to 2.6 times a switch finger's over the three corners, the pfet's on VSSA 1.4 to 1.9
times, so the nfet tracks the switch more closely and needs fewer fingers. A pfet dummy of full size on
VSSA gave 19.01 ps at ss_hot, since it carried 1.7 times the switch's charge. With the nfet dummies the
mid-code glitch at ss_hot is 4.60 pV s and the settling 5.04 ns (driver row layout note, Skew attempts).

## Design failures

**Output pole lost to dummy gate on the cell line.** Dummy gate tied to a binary cell's common-source node
reaches OUTP through that pair's switch, which is on at full scale, and took the time constant at ff_hot
to 0.306 ns. The dummy now sits in the substrate on VSSA (Pole attempts).

# Load layout

The load is drawn by layout/load.tcl as six equal res_high_po segments of W 5.73 um and L 0.92 um from the
kit's generator, 6.21 um apart, in the order dummy, Rp1, Rn1, Rn2, Rp2, dummy. Each load is two segments
in series (xschem/load.sch), so the two loads share one centroid. Rp1 and Rp2 are joined below the segments
by a met2 strap, and Rn1 and Rn2 by met1 between their lower pads. The upper ends of Rn2 and Rp2 and both
ends of each dummy go to a p-tap ring on VSSA, so LVS drops the dummies. Short segments keep the poly's own
capacitance low: two parallel segments of 7.54 um a load first gave 0.300 ns at ff_hot in the switch row's
pole bench, against 0.294 ns with these.

![load as drawn](../plots/load_layout.png)

| Pin | Layer | Place |
|---|---|---|
| OUTP | met1 | upper pad of Rp1 |
| OUTN | met1 | upper pad of Rn1 |
| VSSA | met1 | substrate ring, lower side |

From `signoff run signoff/load.toml -j 2` on this revision, which ended in SIGNOFF PASS. The load bench
(benches/blocks/load.sp) drives 1.02 mA into each output and reads each resistance at DC. The extracted and
schematic figures agree, and the two loads match exactly without mismatch.

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| resistance_ohm (200 to 310) | 249.7 | 291.4 | 277.9 | 222.9 |

| Figure | Value |
|---|---|
| area_um2 (40.2 by 8.5 um) | 343 |
| wiring_fF, all nets | 14.1 |

# Driver row layout

The driver row is drawn in Magic by layout/driver_row.tcl. The script draws one switch driver once, as the
cell driver_row_driver, and places it 19 times in the slots of the switch row. `make layout` writes
build/layout/driver_row.gds, and the configuration signoff/driver_row.toml checks the drawing (DRC, LVS,
extraction) and runs the clock skew testbench on the extracted row at the four corners.

![driver_row as drawn](../plots/driver_row_layout.png)

The picture is made by `make layout-plot-blocks` from the GDS, with the same script and layers as the
array's picture. The SEL pins are at the bottom edge and the GP and GN pins at the top.

## Slots and pins

The row is 136.8 by 49.675 um, with its origin at the lower left corner. Slot s spans x = 7.2 s to
7.2 (s + 1) and holds the driver of cell k, in the order of the switch row and the array's cell-line pins:
1, 2, 13, 11, 10, 9, 17, 12, 6, 16, 5, 18, 14, 8, 4, 7, 15, 3, 0. Each driver instance is named xdriverK.

| Pin | Layer | Place |
|---|---|---|
| GPk | met2, 0.4 um wide | top edge, centred at x = 7.2 s + 2.4 |
| GNk | met2, 0.4 um wide | top edge, centred at x = 7.2 s + 4.8 |
| SELk | met2, 0.2 um wide | bottom edge, centred at x = 7.2 s + 6.75 |
| CLK | met4, 1.0 um wide | bottom edge, centred at x = 68.4 (the row's centre) |
| VSSD | met4 strap, 1.2 um wide | x = 0.7 and x = 136.1, full height |
| VDDD | met4 strap, 1.2 um wide | x = 2.2 and x = 134.6, full height |

GP and GN leave each driver straight up on met2 at the x of the switch pair's gate pins, so every gate
line of the row has the same length.

## Driver cell

The driver is a tall cell, 7.2 um wide, built from seven bands stacked from SEL at the bottom to GP and GN
at the top. Every device comes from the kit's generators with `guard 0` and a gate contact in li only
(`viagate 0`), its gate vertical and its contact facing the band's channel. The bands alternate in
orientation, so two PMOS rows share each n-well and two NMOS rows share each substrate tap. A tap strip
under a met1 rail, 0.48 um wide, runs between the bands. Each rail carries a met3 bus, 0.8 um wide, joined
to it by a via stack twice in every slot, and the met4 straps at both ends of the row join the buses of one
supply.

| Band (bottom to top) | Devices | Output |
|---|---|---|
| local clock | M1 to M4 | ckb, ckt |
| master | M5 to M10 | m1, m2 |
| master keeper | M11 to M14 | m1 |
| slave write | M15 to M22 | sn, sp |
| slave keepers | M23 to M30 | sn, sp |
| predrivers | M31 to M34 | a, b |
| output stage | M35 to M42 | GP, GN |

From the slave write upwards each band is mirrored about the slot's centre line, with the sn, a and GP
side on the left and the sp, b and GN side on the right. In every band the gates of a PMOS and an NMOS that
share a net are joined by an li column across the channel, drains cross the channel on met1, and nets
that pass between bands run on met2. The cross-coupled pairs (slave keepers and output stage) cross in
the channel on li under the met1 drains.

The output stage is drawn from a table of strip straps in the script, one line for each row of each side:
a supply strip runs to its rail, an output strip rises to the output track in the channel, and the two
strips of an inner net (gpp, gnp) are joined by a bar. The stage's wiring, and only the wiring, is set by
that table.

## Clock spine

clk_int reaches the row at one point, the CLK pin at the row's centre. A met4 stub rises from the pin to
a met3 spine, 0.8 um wide, which runs the full width of the row over the master keeper band. Each driver
takes its branch at the same place in its slot (x = 1.6 um) through one via2, and a met2 branch drops to
the local clock inverter and rises to the slave write NMOS, so every branch is equal. The spine's
resistance from the centre to an end is about 4 ohm, which with the extracted capacitance adds well under
1 ps of skew.

## Coupling at the clock edge

At a clock edge sn or sp falls while ckb falls and ckt rises, and a or b rises while the neighbour's b or a
may move either way. Coupling from these nets sets most of the skew, so the drawing keeps them apart:

- ckb and ckt run at x = 3.35 and 3.85 um, at least 0.95 um from the sn and sp tracks (2.4 and 4.8 um).
  Supply-tied met2 shields at x = 2.9 and 4.3 um stand between them through the slave bands.
- a and b leave the predrivers 1.08 um inside the slot, and a supply-tied met2 shield runs on each slot's
  left side through the predriver and output bands.

## Extracted figures

Figures from `signoff run signoff/driver_row.toml -j 1` on the revision that drew the row, which passed DRC
(the kit's KLayout deck and Magic's full rules), LVS (798 devices) and extraction, and missed the clock_skew
row (below) by 0.7 ps. The drawing is unchanged since, and the skew row is met now that the binary drivers
carry dummy gate in the switch row (third attempt, below). Extraction is capacitance only.

| Figure | Value |
|---|---|
| area_um2 (136.8 by 49.675 um) | 6,795.5 |
| wiring_fF, all nets | 1,590 |
| CLK, with the spine and the 19 branches | 114.5 fF |
| GPk and GNk, each | 4.70 to 4.90 fF |
| SELk, each | 2.00 to 2.09 fF |

The wiring capacitance of each net was summed from the extracted netlist of that run
(build/signoff/driver_row/netlists/driver_row.spice), with its coupling to every other net.

## Clock skew testbench

benches/blocks/driver_row.sp drives CLK through the clock_gate schematic from a sky130_fd_sc_hd__buf_2 and
loads clk_int with 40 fF more for the eight latch clock pins, the decoder's clock pin and the wiring
outside the row. Each SEL line comes from its own sky130_fd_sc_hd__buf_2 with 100 ps source edges. After
two clocked known codes, the even cells go from 0 to 1 at the 45 ns edge and back at 65 ns, and the odd
cells the other way, so all 19 drivers switch at each of the two edges and neighbours switch in both the
same and the opposite direction. GP and GN drive one instance of switch_row (build/cells/switch_row.spice,
its schematic, dummy gates included), whose cell lines are fed by ideal sources of the cell currents and
carry the drawn array's cell-line capacitance (120 fF unary, 50 fF binary). The outputs are loaded by
250 ohm and 0.2 pF. Until the third attempt the deck instantiated the 19 switch_pair leaves, so it would
not have seen a dummy in switch_row (design review Q3). The switch row enters as its schematic even though
it is drawn, so its own GP and GN wiring is not in the figures. That wiring is 11.1 to 11.9 fF a line in
the unary slots and 7.2 to 9.8 fF in the binary slots (switch row layout note, Extracted figures).

| Figure | Meaning |
|---|---|
| skew_ps | spread of the 38 delays from clk_int at 50 % to the falling output (GP or GN) at VDDD/2, over both edges |
| delay_ns | the longest of those delays |
| cross_v | highest voltage at which GP and GN of any driver cross, over both edges (all crossings, from the record, by tresdac/post.py with measure.crossing_level) |

Both outputs of a driver sit within a few mV of VSSD together for 0.1 to 0.3 ns, and the output about to
rise is kicked below VSSD by its own pull-down. Whether the falling output meets it before it recovers
depends on millivolts, so the time of the crossing itself jumps by about 0.25 ns between drivers at
ss_cold. The falling output's mid-swing is read instead, and the crossing only for its voltage. A crossing
of the kicked output can lie a few mV below VSSD, so the bench lists cross_v in as_printed.

**Step schedule.** The deck ran 80 ns at a 2 ps step limit (`tran 2p 80n 30n`, whose default limit is the
2 ps step from time zero), 40,000 steps and more, and cost 5 to 11 CPU minutes a corner. It now reads the
same two edges with fine steps only around them. A PWL source with a vertex every 8 ps from 0.35 to 1.8 ns
after each clock edge (45.35 to 46.8 ns and 65.35 to 66.8 ns) sets a breakpoint at each vertex; ngspice
cuts its step after a breakpoint to a tenth of the spacing and lets it grow at most twofold, so the steps
there are about 1.3 ps (median) and none is over 4.2 ps. Elsewhere the limit is 100 ps
(`tran 1p 68n 45.35n 100p`), and the record starts at 45.35 ns and holds only clk_int, GP and GN. Every
switching of the sound row lies in the windows at every corner: clk_int crosses mid-swing 0.58 ns (ff_hot)
to 1.00 ns (ss_cold) after the bench clock's edge, and the last GP and GN crossing comes 1.63 ns after it
(ss_cold). The record runs on to 3 ns after each edge with coarse steps, so that a slow or faulty driver
still gives figures: a falling output read after the fine window prints a note saying its time is coarse,
which no sound run prints. ngspice 45 has no step-limit schedule of its own, and a later `tran` with
`tstart` restarts from time zero, so breakpoints are the means. A PULSE source of the same period sets
breakpoints a pulse width apart as well and took four to six times the steps in a small test.

Check at ss_hot on the extracted row with the first dummies (pfet on the cell lines), each run
`/usr/bin/time signoff sim signoff/driver_row.toml skew --corner ss_hot -j 1` (the 80 ns deck through a
scratch configuration):

| Deck | skew_ps | delay_ns | CPU time |
|---|---|---|---|
| 80 ns at 2 ps, switch_row with the dummies | 7.300 | 0.33632 | 585 s |
| windows of 8 ps vertices, this deck | 7.310 | 0.33620 | 38 s |
| 80 ns at 2 ps, the 19 switch_pair leaves (the deck before, unequal loads) | 20.690 | 0.33452 | 498 s |

The windowed deck reads the skew 0.01 ps from the 80 ns run. clk_int itself crosses mid-swing 11 ps later
than in the 80 ns run, because the bench buffer and clock gate switch before the window with coarse steps,
but every delay is read from clk_int, so the skew and the delays agree. At tt the windowed deck takes 43
CPU s, and at ff_hot an earlier cut of it with 1.65 ns windows 57 s. These CPU times are of the whole
`signoff sim` run, the row's extraction included.

GP and GN of all 19 drivers around both edges were plotted from the records at ss_hot, ff_hot and ss_cold
(with matplotlib, outside the repository), and every edge was looked at. At each edge every driver switches
once: the falling output rises about 40 mV above VDDD as clk_int rises, then falls with the others within
the spread above; the rising output is pulled about 50 mV below VSSD and starts to rise only once the
falling one sits at VSSD, 0.1 to 0.25 ns later. At ss_cold the rising outputs are still rising when the
fine window ends, with every crossing inside it. The same plots with the nfet dummies show the same
edges. The falling outputs of all 19 drivers lie within the skew below. The rising outputs of the binary
drivers pass mid-swing before the unary ones, cell 1 by 24.9 ps at ss_hot and 27.9 ps at ss_cold against
17.6 ps at ss_hot (cell 2) with the first dummies, because over the lower half of the swing an nfet finger
carries only 1.7 to 1.8 times a switch finger's charge. All the rises start together, and the switch turns
off within the first few hundred millivolts of its gate's rise.

| Extracted row, nfet dummies | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| skew_ps (at most 20) | 5.96 | 6.59 | 6.76 | 5.89 |
| delay_ns | 0.222 | 0.336 | 0.334 | 0.195 |
| cross_v (V, at most 0.45) | 0.009 | 0.009 | 0.007 | 0.016 |

From `signoff run signoff/driver_row.toml -j 1` with the nfet dummies in the switch row, which ended in
SIGNOFF PASS (DRC, LVS, extraction, the clock_skew and driver_crossing rows at four corners, and the
driver_crossing fault caught). The whole configuration, fault and its rebuild included, took 408 s of wall
time and 409 CPU s at -j 1. With the first dummies (pfet on the cell lines) the row read 5.49, 7.31, 7.47
and 4.96 ps, with cross_v 0.010, 0.012, 0.006 and 0.018 V. Before any dummy it read 16.8, 20.69, 20.65 and
16.4 ps, with cross_v 0.009, 0.009, 0.008 and 0.016 V (then only the first crossing of each driver).

A scratch copy of the deck that includes the switch row's extracted netlist in place of its schematic
(both rows extracted) reads 8.49 ps at ss_hot. Against the unary drivers, the binary ones fall 1.4 to
3.3 ps earlier there than on the row's own bench, because their GP and GN lines in the switch row are 2 to
4 fF lighter.

The planted fault driver_crossing (schematic and drawing together, both still matching in LVS) now runs on
this bench, through driver_row's own row driver_crossing (skew.cross_v, at most 0.45 V). Patched, cross_v
reads 1.72 V at tt, 1.58 V at ss_hot, 1.57 V at ss_cold and 1.85 V at ff_hot, so the row fails at every
corner, at four runs of about a minute instead of four runs of the macro's step bench. The patched drivers'
falling outputs pass mid-swing after the fine window at ss_hot and ss_cold, which the coarse tail of the
record still reads. The patched schematic against the unpatched drawing fails LVS.

## Skew attempts

| Attempt | Change | skew_ps, extracted |
|---|---|---|
| 1, the first drawing | clock tracks 0.5 um from sn and sp, predriver outputs at the slot edge | 26.6 at tt, read at the GP and GN crossing (design failure note Driver row skew from the local clocks) |
| 2 | clock tracks in the middle of the slot between supply shields, predriver outputs 1.08 um inside the slot, shield between slots | 8.5 at tt by the crossing; read at the falling output's mid-swing, 16.8 / 20.69 / 20.65 / 16.4 (tt / ss_hot / ss_cold / ff_hot), missed by 0.7 ps; binary drivers on 1 to 8 um of gate, the 15 unary drivers alone 4.4 ps at ss_hot |
| 3 | every driver on a unary pair's gate load: dummy gate beside the binary pairs in switch_row; the bench on switch_row | 5.49 / 7.31 / 7.47 / 4.96 with pfet dummies on the cell lines; 5.96 / 6.59 / 6.76 / 5.89 with the nfet dummies on VSSA that replaced them, met at every corner with 13.2 ps to spare |

The third attempt's first dummies, pfet on the cell lines, cost the switch row's output pole its margin
at ff_hot (0.294 to 0.306 ns against 0.30 ns), and the macro's mid-code glitch at ss_hot rose from 6.12 to
8.95 pV s (limit 30) and its settling from 4.99 to 5.35 ns (limit 10). The dummies are now nfet_01v8 on
VSSA, sized by their gate charge (switch row layout note, Pole attempts), which restores the pole to
0.294 ns. With them the mid-code glitch at ss_hot is 4.60 pV s and the settling 5.04 ns (6.12 pV s and
4.99 ns before any dummy), from `signoff sim signoff/tresdac.toml step --corner ss_hot -j 1` with
switch_row and driver_row extracted.

Two other loads were tried on the schematic, at ss_hot on this bench: the pfet dummies of cells 0 and 1
alone (cells 2 and 3 left at 4 and 8 um) give 19.54 ps, and the full pfet dummies with source, drain and
body on VSSA instead of the cell line give 19.01 ps. A pfet over an n-well at ground carries 1.4 to 1.9
times a switch's gate charge over the upper half of the swing, so those binary drivers fall later than the
unary ones. The pfet dummies trimmed to leave each binary driver 8 um short (7, 6, 4 and 0 fingers a side)
give 13.13 ps.

## Design failures

**Notches beside via pads.** A via1 pad placed 0.005 um from a drain riser of its own net, and joined to it by
a narrower stub, failed met1.2 in both DRC decks. Each such pad now overlaps its riser.

**Row end outside the well.** The n-tap strips reached the slot edges, so at both ends of the row the well
enclosed them by nothing (diff/tap.10). The tap diffusion now stops 0.2 um inside each slot, and the strips
of neighbouring slots are joined by their li and met1.

# Bias layout

The bias is drawn in Magic by layout/bias.tcl and holds the NMOS mirror, the PMOS diode and the release path
of xschem/bias.sch, device for device. `make layout` writes build/layout/bias.gds. signoff/bias.toml
runs its DRC, LVS and extraction with the bias's own rows (design note Bias).

![bias as drawn](../plots/bias_layout.png)

The picture is made by `make layout-plot-blocks` (layout/plot_array.py). The diode block stands at the left
edge, with the mirror rows beside it at the bottom, the met4 channel across the middle and the release
path in four rows above the channel, with the resistor over the right part of the lower two. The five pins
are at the right edge of the channel.

## Floorplan

| Part | Place (x, y in um, lower left to upper right) |
|---|---|
| diode block, n-well and n-tap ring included | 1.7, 0.7 to 48.3, 103.3 |
| mirror rows B, C1 and C2, the stacks and their dummies | 51.1, 0.7 to 208.9, 35.9 |
| replica row | 108.8, 36.4 to 154.6, 47.7 |
| met4 channel, 28 tracks, over the diode block at its left end | 3.4, 49.1 to 210.5, 74.9 |
| rows N1 (small nfets) and P1 (small pfets and Msense) | 53.0, 76.4 to 177.9, 91.5 |
| rows N2 (copies, Mpull, Mdelay_cap) and P2 (copies and wide switches) | 53.0, 91.5 to 118.0, 118.1 |
| Rdelay | 120.2, 92.9 to 123.8, 124.1 |

Every device comes from the kit's generator with `guard 0` and gate contacts at both ends, centred on its
row's centre line. The even diffusion strips rise in met2 to a bar above the device and the odd strips
drop to a bar below it. The upper gate contacts are joined by a met1 bar that runs 2.4 um past both ends
(1.5 um in the mirror rows), and the lower ones by a bar of their own. An nfet's VSSA side drops in met1
to the p-tap strip under its row, and a pfet's VDDA side rises to the n-tap strip over its row, inside one
n-well a row. Every other terminal is a pin. Each pin gets a met3 column, 0.4 um wide on a 0.8 um grid,
that runs to its net's met4 track in the channel, from below or above, and a column of the diode block
runs through the channel's height. Only the VSSA, VBP and VDDA tracks reach over the diode block.
The script places the columns itself, pins with the fewest free places first, so no two columns of
different nets share a grid place where they overlap in height. VSSA and VDDA have 2 um tracks and VBP a
1 um track. The mid nodes of the mirror and diode_mid have no track and are joined by their own columns.

Devices wider than 8.5 um are drawn as fingers of equal width, with the schematic's total width and
length. LVS merges the fingers and the parallel units.

| Device | Schematic W / L (um) | Drawn |
|---|---|---|
| Mref, Msink1 to Msink4 | 64 / 2.5, nf 8 | 8 fingers of 8 um |
| Mref_cas, Msink_cas1 to Msink_cas4 | 536 / 0.35, nf 67 | 34 and 33 fingers of 8 um, in rows C1 and C2 |
| Mref_off, Mcopy_on | 32 / 0.15, nf 4 | 4 fingers of 8 um |
| Mcopy_in, Mcopy | 34 / 0.75 | 4 fingers of 8.5 um |
| Mng_replica, Mlift_sense | 30 / 0.75 | 4 fingers of 7.5 um |
| Mlift, Mlift_shift, Mlift_sense_cas | 40 / 0.35 | 5 fingers of 8 um |
| Mcopy_p, Mlift_src | 40 / 0.5 | 5 fingers of 8 um |
| Mlift_on, Mshift_on | 40 / 0.15 | 5 fingers of 8 um |
| Msense, mult 7 | 4 / 1.4 | 7 fingers of 4 um |
| Msense_cas, mult 7 | 8 / 0.5 | 7 fingers of 8 um |
| XMdiode and XMdiode_cas, mult 64 | 4 / 1.4 and 8 / 0.5 | 64 units of the diode block |

## Mirror row

The reference stack and the four sink stacks stand in one row, 28 um apart, in the order Msink1, Msink2,
Mref, Msink3, Msink4 (x = 74, 102, 130, 158 and 186 um). The four sinks are symmetric about the reference,
so the centroid of the sinks together is the reference's own in both directions, and each stack has its
bottom device and its cascode in one column. The gain of 4 compares the four sinks together with the
reference, so its matching depends on that sum and not on any one sink. A stack is three rows high:
the bottom device in row B and the cascode's two halves in rows C1 and C2, each row with its p-tap strip
below it.

| Row | Devices | Upper bar | Lower bar |
|---|---|---|---|
| B | Mref, Msink1 to Msink4, 8 fingers of 8 um at L 2.5 | mid node | VSSA, to the tap strip |
| C1 | first half of each cascode, 34 fingers | VBP (NG for Mref_cas) | mid node |
| C2 | second half of each cascode, 33 fingers | mid node | VBP (NG for Mref_cas) |

The mid node of each stack is one met3 column through the three bars that carry it. The two cascode halves
share their drain through a met2 tie at the stack's right end. The drain bars of Msink1 and Msink2 are
joined on met2, and so are those of Msink3 and Msink4, and each pair reaches the VBP track by one column.
One met1 gate line runs through the five stacks in each row, and each line reaches the NG track by one
column in a gap between stacks.

Each row ends in a dummy on both sides, 18.5 um from the outer stack: 2 fingers at L 2.5 in row B and 4
lvt fingers at L 0.35 in rows C1 and C2, all terminals on VSSA, so LVS drops them as shorted devices.

## Replica row

Mlift, Mlift_shift, Mng_replica, Mlift_sense and Mlift_sense_cas stand in one row directly over the
mirror rows, centred about the reference stack, so the replica sees the reference's own surroundings.

## Diode block

XMdiode and XMdiode_cas are 64 copies of the array's unit: the cell bias_unit holds the two devices of
unit_source, drawn by the same generator calls at the same places, with the same stubs, bridge, n-well and
n-tap strip. The block is 10 by 10 sites of 4.0 by 9.6 um. The 8 by 8 sites in the middle are the diode,
and the outer ring of 36 sites are dummies. The tracks and vias are drawn per site, because a dummy has
every terminal on VDDA, which the array's unit cannot do with its VSSA track inside the cell.

| Track (active rows) | Layer | Height in the site (um) | Via on |
|---|---|---|---|
| VSSA, cascode gates | met2 | 0.33 | cascode gate stub |
| diode_mid | met2 | 2.65 | source to cascode bridge |
| VBP, drains | met2 | 5.00 | drain stub |
| VDDA | met2 | 7.50, every row, out to the ring | VDDA stub |
| VBP, gates | met2 | 8.30 | gate stub |

A dummy site has its gate stub on the VDDA track, and its bridge, drain stub and cascode gate on a met2 strap
that rises to the VDDA track. The active tracks stop at the edges of the 8 by 8 sites, 0.23 um clear of
the dummy straps. One column joins the eight diode_mid tracks, two columns join the 16 VBP tracks to the
VBP track, one column takes the cascode gates to VSSA, and three columns join the n-tap ring's lower side
to VDDA. The rows' tap rails and VDDA tracks end on the ring at both sides, as in the array.

## Release path and Rdelay

Rows N1 and P1 hold the inverters, the edge chain, the wake gate and the small switches, and rows N2 and P2
hold the copies, Mpull, Mdelay_cap (one 7 by 7 um finger) and the wide pfet switches. Rdelay is five
straight res_high_po segments of W 0.35 and L 27 um from the kit's generator, 0.83 um apart, in series by
met1 joins at alternate ends.

## Pins

| Pin | Layer | Place |
|---|---|---|
| VSSA | met4, 2.0 um | right edge, y = 50.1 um |
| VBP | met4, 1.0 um | right edge, y = 52.8 um |
| IREF | met4, 0.4 um | right edge, y = 57.9 um |
| PD | met4, 0.4 um | right edge, y = 65.1 um |
| VDDA | met4, 2.0 um | right edge, y = 73.9 um |

VBP leaves the block at that one pin. Its track gathers the diode block's two columns, the sink cascodes'
two columns, Mpull, Mvbp_off and Msense.

The four sink stacks are alike, so the match cannot tell their mid nodes apart and the extraction named
them net_146_695_3 and the like, where the bias testbench reads sink1_mid to sink4_mid. Each mid node's
met3 column carries a plain label (no port) with the schematic's name, and the extraction keeps it.

## Extracted figures

From `signoff run build/scratch/bias_layout.toml --only drc,lvs,pex -j 1` on revision 0b9dde9, the scratch
configuration described above: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched
and extraction done (capacitance only).

| Figure | Value |
|---|---|
| area_um2 (208.8 by 123.6 um) | 25,811 |
| wiring_fF, all nets | 2,749 |

The wiring of the main nets was summed from the extracted netlist (`signoff extract
build/scratch/bias_layout.toml bias`, build/extracted/bias.spice) and includes the coupling to every other
net.

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| VBP | 808 | VDDA 218, diode_mid 107, NG 100, VSSA 76, each sink mid node 70 |
| NG | 532 | VSSA 180, ref_mid 102, VBP 100, each sink mid node 31 |
| diode_mid | 198 | VBP 107, VDDA 61, VSSA 30 |
| ref_mid | 112 | NG 102 |

NG's 0.53 pF adds about a tenth to the gate charge of the mirror, and the 0.1 pF from VBP couples a part
of VBP's fall at release into NG. With the extracted bias the wake bench of signoff/tresdac.toml woke in 54.2 ns at ss_hot and 87.7 ns at
ff_hot, with peaks of 101.8 % and 100 % (`signoff sim signoff/tresdac.toml wake --corner ss_hot` and
`--corner ff_hot` on f276326, the latch row still its schematic), against 76.7 ns and 80.4 ns with the
schematic bias. The clean clone's sign-off run gives the figures with every block drawn (README).

With the extracted bias in place of its schematic (a scratch copy of signoff/tresdac.toml with
`layout = "build/layout/bias.gds"` on the bias cell), `signoff sim CONFIG pd --corner ff_hot -j 1` on
revision 0b9dde9 gives pd_current = 3.889 uA against the limit of 20 uA, and 4.031 uA with the schematic
bias (`signoff sim signoff/tresdac.toml pd --corner ff_hot -j 1`). The other blocks are their own
extractions in both runs. Both runs give the same outputs and supply current through the power-down edge,
and the extracted supply current decays a little faster after it and settles about 0.1 uA lower.

## Design failures

**Floating gate fingers.** The first LVS found extra nfet and pfet devices on IREF, because at L 0.15 the
generator puts the gate contacts of neighbouring fingers at opposite ends, and only the upper ones were
joined. The lower contacts now have a bar of their own, tied to the upper bar at the left end.

**Finger pitch at L 0.15.** The same devices showed met1.2 errors at their strip vias. Staggered contacts
put the fingers 0.48 um apart, not L + 0.29 um as at other lengths. The script uses L + 0.33 um there.

**Half a cascode without its source.** LVS found five extra lvt devices. The mid column reached the bars of
rows B and C2 but passed row C1 without a via. It now has a via on all three bars.

**Short meander.** The generator's snake of five 27 um segments was extracted as L 131.36 um, 2.7 % short of
135 um, and drew no li or met1 at its ends. Five straight segments joined by met1 extract as the full length.

**Lone gate contacts.** KLayout found 396 m1.6 errors (minimum area) at the lower gate contacts, each a
0.07 um² pad on its own. The lower contacts are now joined by a bar.

**Notches in met2.** The via2 pads (0.4 um) stood 0.05 um past the 0.3 um bars next to the strip risers,
and a supply-drop via sat 0.01 um from a tie, so both decks found m2.2. The bars are now 0.4 um, the drop
sits 0.6 um past the diffusion and the tie 0.2 um inside the bar's end, and pins keep 0.2 um clear of ties.

**No room for a column.** With all four release rows starting at one x, 1.2 um between devices and gate
bars 2.0 um past the diffusion, the script stopped with no free column for a gate, and again once the pin
places kept clear of the ties. The gate and drain bars now run 2.4 um past each end, and the small devices
stand 2.0 um apart. A diode block of 16 by 4 units with the release path in six rows, tried for a smaller
area, ran out of columns in the same way and was not kept.

**Resistor over a row.** Placed by the end of the longer of N2 and P2 only, Rdelay overlapped N2 and LVS
joined its ends to VSSA. It is now placed past both rows.

# Latch row layout

The latch row is drawn in Magic by layout/latch_row.tcl. The script draws the clock gate once, as the cell
latch_row_gate, and the input latch twice, as latch_row_lower and latch_row_upper, which differ only in
where D, Q and the clock tap leave the cell. `make layout` writes build/layout/latch_row.gds.
signoff/latch_row.toml runs its DRC, LVS and extraction and its own set-up and hold rows.

![latch_row as drawn](../plots/latch_row_layout.png)

The picture is made by `make layout-plot-blocks` (layout/plot_array.py) from the GDS. The D, CLK and PD
pins are at the bottom edge, which faces the macro's pins, and the Q and CLKI pins are at the top edge,
which faces the decoder.

## Floorplan and pins

The row is 123.5 by 17.45 um, with its origin at the lower left corner. The eight latches stand in two
rows of four on the left, the lower row as drawn and the upper row mirrored about the VDDD rail that both
share at y = 8.725 um, so the two rows' pfets sit in one n-well. The clock gate stands on the right, from
x = 89.7 um, one column pitch (1.3 um) clear of the latches, because its n-well reaches up to the height
of the upper latches' nfets. Slot s (0 to 3) spans x = 22.1 s to 22.1 (s + 1) and holds
xlatch(2s) in the upper row and xlatch(2s+1) in the lower row, so the D and Q pins run in bit order along
both edges.

| Pin | Layer | Place |
|---|---|---|
| D(2s) | met3, 0.3 um wide | bottom edge, x = 22.1 s + 2.6 |
| D(2s+1) | met3, 0.3 um wide | bottom edge, x = 22.1 s + 3.9 |
| Q(2s) | met3, 0.3 um wide | top edge, x = 22.1 s + 20.8 |
| Q(2s+1) | met3, 0.3 um wide | top edge, x = 22.1 s + 21.67 |
| CLK | met3, 0.3 um wide | bottom edge, x = 91.0 |
| PD | met3, 0.3 um wide | bottom edge, x = 96.2 |
| CLKI | met3, 0.3 um wide | top edge, x = 116.57 |
| VSSD | met4 bus, 1.6 um wide | y = 0 to 1.6 over the full width, and y = 15.85 to 17.45 over the latches, joined by a strap at x = 0.2 to 1.4 |
| VDDD | met4 bus, 1.6 um wide | y = 7.925 to 9.525 from x = 1.8 to the right end, and y = 14.175 to 15.775 over the clock gate, joined by straps at both ends of the gate |

The D of an upper latch and the Q of a lower latch cross the other row on met3, and the supply stacks of
the other row keep 0.75 um clear of them.

## Cells

Each cell is one band: the VSSD rail over a p-tap strip at the bottom, a row of nfets, the routing channel,
a row of pfets and the VDDD rail over an n-tap strip at the top. Every device comes from the kit's
generators with `guard 0` and an li gate contact (`viagate 0`), its gate vertical, its contact facing the
channel and its channel-side diffusion edge on the row's edge. The cell is a row of columns at a pitch of
1.3 um, each with at most one nfet and one pfet. A device's strips lie 0.22 um either side of its gate, and
its gate contact is taken on li 0.65 um to the right, to a met1 line of its own.

| Cell | Columns | nfet / pfet row (um) | Tracks | Rails (y, um) |
|---|---|---|---|---|
| latch_row_lower, latch_row_upper | 17 | 0.75 / 1.5 | 7 | 0.8 and 8.725 |
| latch_row_gate | 26 | 3.5 / 4.0 | 9 | 0.8 and 14.975 |

Supply strips are strapped to their rail in met1. Every other strip and gate line comes into the channel
on met1 and drops by via1 onto a met2 track (0.2 um wide, 0.5 um pitch). Where the nfet and the pfet of a
column bring one net at one x (an inverter's output, a shared gate), the met1 runs straight across the
channel. The script assigns the tracks itself, by left-edge packing with one constraint: at any x, the net
that arrives from the nfet row takes a lower track than a different net that arrives from the pfet row,
because both arrive on met1 there.

| Latch column | 0 | 1 | 2 to 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet | M2 | M4 | Md2, Md4, Md6, Md8 | M8 | M13 | M7 | M14 | M10 | M18 | M23 | M17 | M24 | M20 | M26 |
| pfet | M1 | M3 | Md1, Md3, Md5, Md7 | M5 | M6 | M12 | M11 | M9 | M15 | M16 | M22 | M21 | M19 | M25 |
| gate | CLK | ckb | D, d1, d2, d3 | dd | ckb | ckt | m2 | m1 | m2 | CLK | ckb | s2 | s1 | s1 |

Columns 2 to 5 are the four inverters that delay D before the master (design failure "Hold over 1 ns"
below).

The clocked devices of the master, its keeper and the slave are paired by gate net, not by stack (M6 with
M13, M12 with M7, M16 with M23, M22 with M17), so each column's two devices share one gate line. Paired by
stack, ckb and ckt would each have to lie below the other in two columns, and no track order exists.

| Gate column | 0 to 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 to 15 | 16 to 25 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet | M2, M4, M6, M8 | M14 | M13 | M12 | M19 | M20 | M16 | M24 | M23 | M26 | M28 (2 fingers) | M30 (4 fingers) |
| pfet | M1, M3, M5, M7 | M9 | M10 | M11 | M18 | M17 | M15 | M22 | M21 | M25 | M27 (3 fingers) | M29 (10 fingers) |

The fingers of M27 to M30 are drawn as devices of their own, each of the schematic's W/nf (3.33, 2.5, 4.0
and 3.5 um), and LVS merges them. M27's three fingers total 9.99 um against 10 um.

Each rail carries a via stack up to met4 at every other column, except within 0.75 um of a met3 route that
crosses it. The stacks join the met4 buses in the table above.

## Clock spine

clk_int runs on one met4 spine, 0.8 um wide, at y = 6.535 um from x = 6.1 to 123.5. It lies over the
lower latches' pfet gate contacts, clear of their tracks and of the VDDD bus, and through the clock gate's
channel. The clock gate's output stage feeds it through ten met3 taps, one on the drain line of each M29
column, from the CLKI track, and the tap in column 20 carries on up to the CLKI pin. Each latch takes
clk_int by one met3 tap from its own CLK track, at x = 22.1 s + 11.7 in the lower row and x = 22.1 s + 13.0
in the upper row, where the tap crosses the shared VDDD rail.

## Extracted figures

Figures from `signoff run signoff/latch_row.toml` on 055a1cc, with the D delay drawn. The row passed DRC
(the kit's KLayout deck and Magic's full rules, 0 errors), LVS and extraction. Extraction is capacitance
only. Before the D delay (0b816dc) the row took 1,794.9 um² and 459.2 fF of wiring.

| Figure | Value |
|---|---|
| area_um2 (123.5 by 17.45 um) | 2,157.9 |
| wiring_fF, all nets | 556.8 |
| CLKI, with the spine, its taps and the latches' CLK tracks | 102.9 fF |
| D(2s) / D(2s+1) | 4.0 / 2.5 fF |
| Q(2s) / Q(2s+1) | 2.6 / 3.9 fF |
| CLK / PD | 5.2 / 3.6 fF |
| y2, the clock gate's last inner stage | 23.6 fF |
| ck1, ck2, en, y1 in the clock gate | 7.1 to 7.5 fF |
| d1, d2, d3, dd in each latch | 3.1 to 3.4 fF |

The capacitance of each net was summed from the netlist that `signoff extract signoff/latch_row.toml
latch_row` writes (build/extracted/latch_row.spice), with its coupling to every other net. The longer D
and Q figures belong to the routes that cross the other latch row.

## Step with the extracted row

`signoff sim SCRATCH step --corner tt -j 1`, where SCRATCH is signoff/tresdac.toml with a `layout` key for
latch_row, simulates the macro's step bench with the extracted latch row (and the other drawn blocks
extracted as before). The same command on signoff/tresdac.toml itself gives the schematic latch row.
Both ran on 5d50f23, whose drawing 0b816dc keeps.

| Figure at tt | Schematic latch row | Extracted latch row | Limit |
|---|---|---|---|
| settle_ns | 3.974 | 4.322 | 10 |
| glitch_pvs | 3.178 | 3.953 | 30 |
| cross_v (V) | 0.0098 | 0.0101 | 0.45 |
| cs_excursion_mv | 152.9 | 152.7 | 400 |
| cs_rise_mv | 32.4 | 32.5 | 80 |

OUTP, OUTN, gp11, gn11 and cs11 of both runs were plotted from step.txt and every edge was looked at. The
edges keep their shape, and every one of them comes about 0.38 ns later with the extracted row (gp11 passes
mid-swing at 110.915 ns on the schematic and 111.313 ns extracted), because clk_int reaches the drivers
later. The wiring of the clock gate's inner stages and of clk_int itself (table above) slows the gate, and
the settling time, read from the bench's clock, grows by the same amount.

## Clock delay

A short testbench outside the repository drove CLK and every D through sky130_fd_sc_hd__buf_2 from
sources with 100 ps edges, held PD low and loaded clk_int with 365 fF, an estimate of the driver row's
clock pins and spine, the decoder's clock pin and the wiring estimate of dac_core. It ran through
`signoff sim` at tt on 0b816dc, once with the latch row as its schematic and once extracted (capacitance
only), for 17 ns with a 1 ps step. clk, clk_int and Q0 were plotted from every run and both clock edges
were looked at. The testbench clocks no known code before the edge it reads, so Q0 started high in one of
the runs, which does not touch the clock figures. The same deck over 45 ns with the driver row's
schematic as the load read 0.381 and 0.527 ns on the schematic latch row (8.5 CPU minutes), close to the
lumped load's figures below, and with the row extracted with wire resistance it did not finish within
signoff's 30 minute limit.

| Delay at tt, CLK to clk_int at VDDD/2 | Schematic | Extracted, C | Extracted, RC |
|---|---|---|---|
| falling edge (latches sample) | 0.390 ns | 0.684 ns | 0.763 ns |
| rising edge (drivers retime) | 0.537 ns | 0.906 ns | 0.993 ns |

A third run extracted the row with wire resistance (`parasitics = "rc"` on its cell) and read clk_int at
the gate of every latch's first clock inverter (M2). The falling edge reaches the eight latches within
0.40 ps of each other, and the rising edge within 0.40 ps. The RC run took 1,094 CPU s against 42 s with
capacitance only.

The rising edge's extra 0.37 ns is the shift seen in the step bench. The nets of the clock path carry
5 to 8 fF of wiring each (ck1, ck2, gate, y1), y2 carries 23.6 fF and clk_int 91 fF, against gate loads of
a few fF on the first inverters. The setup and hold of D against CLK should therefore be read on the
extracted row.

## Set-up and hold

benches/blocks/latch_row.sp (design note Testbenches) reads the set-up and hold of D against CLK's
falling edge at the row's pins. Figures from `signoff run signoff/latch_row.toml` on 055a1cc, extracted
row, to 50 ps:

| Figure (ns) | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| set-up, rising D | -0.366 | -0.445 | -0.624 | -0.312 |
| set-up, falling D | -0.040 | 0.014 | 0.041 | -0.133 |
| hold, rising D | 0.465 | 0.594 | 0.824 | 0.411 |
| hold, falling D | 0.183 | 0.246 | 0.180 | 0.227 |
| CLK to Q with D 5 ns ahead | 1.391 | 2.096 | 2.344 | 1.117 |

## Design failures

**Latches on the clock gate's band.** The first floorplan placed the clock gate and the eight latches in
one row of nine slots on one band. The band's rows were as tall as the gate's output fingers (3.5 and 4.0
um), so every latch slot carried 5.25 um of empty row height, and the row took 2,670 um². The latches now
have a band of their own in two mirrored rows beside the gate, and the row takes 1,794.9 um².

**Cell width lost to a device width.** The loop over a cell's devices read each device's width into the
variable that held the cell's width, so the n-well, the rails and the taps were drawn 4 um wide. Every
pfet outside them got a well of its own from the generator, and LVS found their bodies off VDDD. The loop
now reads the device width under a name of its own.

**Notch between pads of one net.** Where both strips of a column bring one net to one track (the nand
output of the clock gate), the two via1 pads stood 0.12 um apart and failed met1.2 and met2.2. Pads of one
net on one track closer than 0.7 um are now filled solid between them.

**Small met3 pads.** The 0.4 um met3 pads of the supply stacks failed met3.6 (minimum area 0.24 um²).
Each stack now has a 0.5 um met3 square.

**VDDD shorted to VSSD.** The supply stack in the first latch column sat on the shared VDDD rail at
x = 1.3 um, and its met4 pad touched the VSSD strap at the row's left end. The stacks moved to the odd
columns, whose first is at x = 2.6 um.

**CLKI shorted to VDDD.** After that move, a VDDD stack of each lower latch stood where the upper latch's
clock tap crosses the shared rail. The lower latches now keep their stacks clear of every route of the
upper row that crosses them, as the upper latches already did for the lower Q.

**Hold over 1 ns.** With D straight into the master, the drawn row still took a D that rose 1.4 ns after
CLK's falling edge at ss_cold, so its hold was about 1.5 ns against a bound of 1 ns, and CLK to Q grew
from 1.26 ns (schematic) to 2.3 ns (a sweep to 1.85 ns, not committed, on b051658). The wiring of
the clock gate's inner stages (table above) nearly doubles the clock's insertion delay at the slow
corners, and D passes no such path. D now runs through four minimum inverters in each latch (Md1 to
Md8, columns 2 to 5) before the master, in the schematic and the drawing, which delays it along with the
clock path over the corners. Hold at ss_cold fell to 0.824 ns and the set-up, which was negative by up
to 1.4 ns, is now within 0.05 ns of zero. Run with a wider sweep (-0.8 to 1.35 ns, not committed) on
98b8bc0 at tt, ss_hot, ss_cold and ff_hot.
