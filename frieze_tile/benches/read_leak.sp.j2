* {{ cell }} read-port leakage with RWL low and Q = {{ q }}, RBL swept from 0 to VDD, {{ corner }}
{% include "tile.sp.j2" %}
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl 0 {supply}
vwblb wblb 0 {supply}
vrbl rbl 0 0
.nodeset v(q)={{ vq }} v(qb)={{ vqb }}

.control
set num_threads=1
dc vrbl 0 {{ supply }} {{ step }}
let irbl = -i(vrbl)
wrdata read_leak.txt irbl v(q) v(qb)
echo {{ done }}
.endc
.end
