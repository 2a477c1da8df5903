* sram8t_foot on-resistance with RWL at the supply and RGND at {{ vrgnd }} V, {{ corner }}
.include {{ header }}
.include {{ foot }}
.param supply={{ supply }}

vdd vdd 0 {supply}
vrwl rwl 0 {supply}
vrgnd rgnd 0 {{ vrgnd }}
xfoot rwl rgnd vdd 0 sram8t_foot

.control
set num_threads=1
op
let ifoot = -i(vrgnd)
print ifoot
echo {{ done }}
.endc
.end
