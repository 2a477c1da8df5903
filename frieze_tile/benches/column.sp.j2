.include {{ header }}
.include {{ netlist }}
.param supply={{ supply }}

xdut {{ ports }} sram8t_col16
vdd vdd 0 {supply}
vss vss 0 0
