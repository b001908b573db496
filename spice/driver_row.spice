* driver row: the 19 switch drivers on one clk_int spine, in the switch row's order and pitch

.subckt driver_row SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 CLK GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 VDDD VSSD
xdriver0 SEL0 CLK GP0 GN0 VDDD VSSD switch_driver
xdriver1 SEL1 CLK GP1 GN1 VDDD VSSD switch_driver
xdriver2 SEL2 CLK GP2 GN2 VDDD VSSD switch_driver
xdriver3 SEL3 CLK GP3 GN3 VDDD VSSD switch_driver
xdriver4 SEL4 CLK GP4 GN4 VDDD VSSD switch_driver
xdriver5 SEL5 CLK GP5 GN5 VDDD VSSD switch_driver
xdriver6 SEL6 CLK GP6 GN6 VDDD VSSD switch_driver
xdriver7 SEL7 CLK GP7 GN7 VDDD VSSD switch_driver
xdriver8 SEL8 CLK GP8 GN8 VDDD VSSD switch_driver
xdriver9 SEL9 CLK GP9 GN9 VDDD VSSD switch_driver
xdriver10 SEL10 CLK GP10 GN10 VDDD VSSD switch_driver
xdriver11 SEL11 CLK GP11 GN11 VDDD VSSD switch_driver
xdriver12 SEL12 CLK GP12 GN12 VDDD VSSD switch_driver
xdriver13 SEL13 CLK GP13 GN13 VDDD VSSD switch_driver
xdriver14 SEL14 CLK GP14 GN14 VDDD VSSD switch_driver
xdriver15 SEL15 CLK GP15 GN15 VDDD VSSD switch_driver
xdriver16 SEL16 CLK GP16 GN16 VDDD VSSD switch_driver
xdriver17 SEL17 CLK GP17 GN17 VDDD VSSD switch_driver
xdriver18 SEL18 CLK GP18 GN18 VDDD VSSD switch_driver
.ends driver_row
