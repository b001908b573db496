* switch row: the 19 switch pairs and the OUTP and OUTN buses, cells 0 to 3 binary, 4 to 18 unary
* drawn in the order of the array's cell-line pins: cells 1 2 13 11 10 9 17 12 6 16 5 18 14 8 4 7 15 3 0
* every driver drives a unary pair's 16 um of switch gate on each of gp and gn: beside each binary pair of
* k units, 16 - k dummy fingers on its gp and 16 - k on its gn, drawn as one column above the pair in the
* pair's own well, with source, drain and body on the pair's own cell line, so OUTP and OUTN gain nothing

* dummy switch gate: 1 um fingers of pfet_01v8_lvt at L 0.35 with source, drain and body on CS
.subckt switch_dummy G CS fingers=1
XM CS G CS CS sky130_fd_pr__pfet_01v8_lvt L=0.35 W='fingers' nf='fingers' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends switch_dummy

.subckt switch_row CELL0 CELL1 CELL2 CELL3 CELL4 CELL5 CELL6 CELL7 CELL8 CELL9 CELL10 CELL11 CELL12 CELL13 CELL14 CELL15 CELL16 CELL17 CELL18 GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 OUTP OUTN VSSA
xpair0 GP0 GN0 CELL0 OUTP OUTN switch_pair units=1
xpair1 GP1 GN1 CELL1 OUTP OUTN switch_pair units=2
xpair2 GP2 GN2 CELL2 OUTP OUTN switch_pair units=4
xpair3 GP3 GN3 CELL3 OUTP OUTN switch_pair units=8
xdummy0p GP0 CELL0 switch_dummy fingers=15
xdummy0n GN0 CELL0 switch_dummy fingers=15
xdummy1p GP1 CELL1 switch_dummy fingers=14
xdummy1n GN1 CELL1 switch_dummy fingers=14
xdummy2p GP2 CELL2 switch_dummy fingers=12
xdummy2n GN2 CELL2 switch_dummy fingers=12
xdummy3p GP3 CELL3 switch_dummy fingers=8
xdummy3n GN3 CELL3 switch_dummy fingers=8
xpair4 GP4 GN4 CELL4 OUTP OUTN switch_pair units=16
xpair5 GP5 GN5 CELL5 OUTP OUTN switch_pair units=16
xpair6 GP6 GN6 CELL6 OUTP OUTN switch_pair units=16
xpair7 GP7 GN7 CELL7 OUTP OUTN switch_pair units=16
xpair8 GP8 GN8 CELL8 OUTP OUTN switch_pair units=16
xpair9 GP9 GN9 CELL9 OUTP OUTN switch_pair units=16
xpair10 GP10 GN10 CELL10 OUTP OUTN switch_pair units=16
xpair11 GP11 GN11 CELL11 OUTP OUTN switch_pair units=16
xpair12 GP12 GN12 CELL12 OUTP OUTN switch_pair units=16
xpair13 GP13 GN13 CELL13 OUTP OUTN switch_pair units=16
xpair14 GP14 GN14 CELL14 OUTP OUTN switch_pair units=16
xpair15 GP15 GN15 CELL15 OUTP OUTN switch_pair units=16
xpair16 GP16 GN16 CELL16 OUTP OUTN switch_pair units=16
xpair17 GP17 GN17 CELL17 OUTP OUTN switch_pair units=16
xpair18 GP18 GN18 CELL18 OUTP OUTN switch_pair units=16
.ends switch_row
