.include {{ header }}
.include {{ netlist }}
.param supply={{ supply }}

xdut wwl rwl wbl wblb rbl vdd vss q qb sram8t_tile
vdd vdd 0 {supply}
vss vss 0 0
