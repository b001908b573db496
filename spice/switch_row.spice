* switch row: the 19 switch pairs and the OUTP and OUTN buses, cells 0 to 3 binary, 4 to 18 unary
* drawn in the order of the array's cell-line pins: cells 1 2 13 11 10 9 17 12 6 16 5 18 14 8 4 7 15 3 0
* every driver's falling output keeps pace with a unary driver's: beside each binary pair, dummy gate of
* nfet_01v8 on its gp and on its gn, drawn as one column above the pair's well, with source, drain and
* body on VSSA, so neither the cell line nor OUTP and OUTN carries it. The counts are set from the skew
* bench, because over the upper half of the swing an nfet finger takes 2.2 to 2.6 times the gate charge
* of a switch finger.

* dummy switch gate: 1 um fingers of nfet_01v8 at L 0.35 with source, drain and body on VSSA
.subckt switch_dummy G VSSA fingers=1
XM VSSA G VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.35 W='fingers' nf='fingers' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends switch_dummy

.subckt switch_row CELL0 CELL1 CELL2 CELL3 CELL4 CELL5 CELL6 CELL7 CELL8 CELL9 CELL10 CELL11 CELL12 CELL13 CELL14 CELL15 CELL16 CELL17 CELL18 GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 OUTP OUTN VSSA
xpair0 GP0 GN0 CELL0 OUTP OUTN switch_pair units=1
xpair1 GP1 GN1 CELL1 OUTP OUTN switch_pair units=2
xpair2 GP2 GN2 CELL2 OUTP OUTN switch_pair units=4
xpair3 GP3 GN3 CELL3 OUTP OUTN switch_pair units=8
xdummy0p GP0 VSSA switch_dummy fingers=5
xdummy0n GN0 VSSA switch_dummy fingers=5
xdummy1p GP1 VSSA switch_dummy fingers=4
xdummy1n GN1 VSSA switch_dummy fingers=4
xdummy2p GP2 VSSA switch_dummy fingers=5
xdummy2n GN2 VSSA switch_dummy fingers=5
xdummy3p GP3 VSSA switch_dummy fingers=3
xdummy3n GN3 VSSA switch_dummy fingers=3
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
