* {{ cell }} write by a DC sweep of WWL, writing {{ value }}, {{ corner }}
{% include "tile.sp.j2" %}
vrwl rwl 0 0
vrbl rbl 0 {supply}
vwwl wwl 0 0
vwbl wbl 0 {{ vwbl }}
vwblb wblb 0 {{ vwblb }}
.nodeset v(q)={{ vq }} v(qb)={{ vqb }}

.control
set num_threads=1
dc vwwl 0 {{ top }} {{ step }}
wrdata write_dc.txt v(q) v(qb)
echo {{ done }}
.endc
.end
