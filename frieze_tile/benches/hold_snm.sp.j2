* {{ cell }} butterfly with WWL at {{ wwl }} V, {{ corner }}
{% include "tile.sp.j2" %}
vwwl wwl 0 {{ wwl }}
vrwl rwl 0 0
vwbl wbl 0 {supply}
vwblb wblb 0 {supply}
vrbl rbl 0 {supply}

* each storage node is forced in turn through a resistor that is either shorted or open;
* the sweeps run a little past both rails so that the stable points lie inside them
vfq fq 0 0
vfqb fqb 0 0
rfq fq q {{ short }}
rfqb fqb qb {{ open }}

.control
set num_threads=1
dc vfq {{ low }} {{ high }} {{ step }}
wrdata q_forced.txt v(q) v(qb)
alter rfq = {{ open }}
alter rfqb = {{ short }}
dc vfqb {{ low }} {{ high }} {{ step }}
wrdata qb_forced.txt v(qb) v(q)
echo {{ done }}
.endc
.end
