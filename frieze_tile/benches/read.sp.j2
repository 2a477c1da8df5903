* {{ cell }} read current with RWL = {{ rwl }} and Q = {{ q }}, {{ corner }}
{% include "tile.sp.j2" %}
vwwl wwl 0 0
vrwl rwl 0 {{ vrwl }}
vwbl wbl 0 {supply}
vwblb wblb 0 {supply}
vrbl rbl 0 {supply}
.nodeset v(q)={{ vq }} v(qb)={{ vqb }}

.control
set num_threads=1
op
let irbl = -i(vrbl)
let vq = v(q)
let vqb = v(qb)
print irbl vq vqb
echo {{ done }}
.endc
.end
