v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=GP dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=GN dir=in}
B 5 -2.5 -22.5 2.5 -17.5 {name=CS dir=inout}
B 5 37.5 -12.5 42.5 -7.5 {name=OUTP dir=inout}
B 5 37.5 7.5 42.5 12.5 {name=OUTN dir=inout}
T {@symname units=@units} -35 25 0 0 0.2 0.2 {}
T {@name} -35 -35 0 0 0.2 0.2 {}
