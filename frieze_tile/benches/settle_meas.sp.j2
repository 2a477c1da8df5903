* {{ cell }} write settle measured by ngspice, 1 written and then 0, {{ corner }}
{% include "tile.sp.j2" %}
vrwl rwl 0 0
vrbl rbl 0 {supply}
vwwl wwl 0 pwl({{ wwl }})
vwbl wbl 0 pwl({{ wbl }})
vwblb wblb 0 pwl({{ wblb }})
.nodeset v(q)=0 v(qb)={supply}

.control
set num_threads=1
tran {{ tstep }} {{ stop }}
{{ measures }}
echo {{ done }}
.endc
.end
