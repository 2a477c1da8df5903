v {xschem version=3.4.5 file_version=1.2
* sram8t_array_13x9, written by frieze_tile.views.symbol
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 100 0 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 0 {}
L 4 -100 20 -120 20 {}
T {WWL[12:0]} -96 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=WWL[12:0] dir=in}
L 4 -100 40 -120 40 {}
T {RWL[12:0]} -96 34 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=RWL[12:0] dir=in}
L 4 100 20 120 20 {}
T {WBL[8:0]} 96 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=WBL[8:0] dir=inout}
L 4 100 40 120 40 {}
T {WBLB[8:0]} 96 34 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=WBLB[8:0] dir=inout}
L 4 100 60 120 60 {}
T {RBL[8:0]} 96 54 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=RBL[8:0] dir=out}
L 4 -100 60 -120 60 {}
T {PRE_N} -96 54 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PRE_N dir=in}
L 4 0 0 0 -20 {}
T {VDD} 4 4 0 0 0.2 0.2 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=VDD dir=inout}
L 4 0 80 0 100 {}
T {VSS} 4 64 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -100 84 0 0 0.3 0.3 {}
T {@name} -100 -24 0 0 0.3 0.3 {}
