v {xschem version=3.4.5 file_version=1.2
* sram8t_cell, written by frieze_tile.views.symbol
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
L 4 100 0 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 0 {}
L 4 -100 20 -120 20 {}
T {WWL} -96 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=WWL dir=in}
L 4 -100 40 -120 40 {}
T {RWL} -96 34 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=RWL dir=in}
L 4 100 20 120 20 {}
T {WBL} 96 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=WBL dir=inout}
L 4 100 40 120 40 {}
T {WBLB} 96 34 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=WBLB dir=inout}
L 4 100 60 120 60 {}
T {RBL} 96 54 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=RBL dir=out}
L 4 0 0 0 -20 {}
T {VDD} 4 4 0 0 0.2 0.2 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=VDD dir=inout}
L 4 0 120 0 140 {}
T {VSS} 4 104 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 100 80 120 80 {}
T {Q} 96 74 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=Q dir=inout}
L 4 100 100 120 100 {}
T {QB} 96 94 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=QB dir=inout}
T {@symname} -100 124 0 0 0.3 0.3 {}
T {@name} -100 -24 0 0 0.3 0.3 {}
