* {{ cell }} write by a slow WWL ramp, 0 written first and then 1, {{ corner }}
{% include "tile.sp.j2" %}
vrwl rwl 0 0
vrbl rbl 0 {supply}
vwwl wwl 0 pwl({{ wwl }})
vwbl wbl 0 pwl({{ wbl }})
vwblb wblb 0 pwl({{ wblb }})
.ic v(q)={{ supply }} v(qb)=0

.control
set num_threads=1
tran {{ tstep }} {{ stop }}
wrdata write.txt v(wwl) v(q) v(qb)
echo {{ done }}
.endc
.end
