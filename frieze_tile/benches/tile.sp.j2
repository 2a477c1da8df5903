.include {{ header }}
.include {{ netlist }}
.param supply={{ supply }}

xdut {{ dut }} {{ cell }}
vdd vdd 0 {supply}
vss vss 0 0
