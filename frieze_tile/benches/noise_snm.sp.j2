* sram8t_cell hold SNM by two equal noise sources in the latch loop, Q = {{ q }}, {{ corner }}
.include {{ header }}
.include {{ netlist }}
.param supply={{ supply }}

xdut wwl rwl wbl wblb rbl vdd vss q qb gl gr sram8t_noise_cell
vdd vdd 0 {supply}
vss vss 0 0
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl 0 {supply}
vwblb wblb 0 {supply}
vrbl rbl 0 {supply}

* the left inverter sees QB + vn and the right one Q - vn, so a positive vn pushes Q down
vnl gl qb 0
enr q gr gl qb 1
.nodeset v(q)={{ vq }} v(qb)={{ vqb }}

.control
set num_threads=1
dc vnl 0 {{ end }} {{ step }}
wrdata noise.txt v(q) v(qb)
echo {{ done }}
.endc
.end
