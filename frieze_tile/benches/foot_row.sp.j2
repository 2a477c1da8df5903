* row of {{ columns }} sram8t_vcg_cell storing 0 on one RGND, {{ mode }}, {{ corner }}
.include {{ header }}
.include {{ cell }}
.include {{ foot }}
.param supply={{ supply }}

vdd vdd 0 {supply}
vwwl wwl 0 0
vwbl wbl 0 {supply}
vwblb wblb 0 {supply}
vrwl rwl 0 {{ rwl }}

* feet, each sinking into a source of its own so that its current can be read
{% for node in feet %}
vfoot{{ loop.index0 }} fvss{{ loop.index0 }} 0 0
xfoot{{ loop.index0 }} rwl {{ node }} vdd fvss{{ loop.index0 }} sram8t_foot
{% endfor %}

* RGND wire, one resistor a segment
{% for a, b, ohms in wire %}
rw{{ loop.index0 }} {{ a }} {{ b }} {{ ohms }}
{% endfor %}

* the row, column 0 nearest the first foot, and a lone cell with RGND on VSS
{% for k in range(columns) %}
xc{{ k }} wwl rwl rgnd{{ k }} wbl wblb rbl{{ k }} vdd 0 q{{ k }} qb{{ k }} sram8t_vcg_cell
{% endfor %}
xlone wwl rwl 0 wbl wblb rbl_lone vdd 0 q_lone qb_lone sram8t_vcg_cell
{% for k in range(columns) %}
.nodeset v(q{{ k }})=0 v(qb{{ k }})={supply}
{% endfor %}
.nodeset v(q_lone)=0 v(qb_lone)={supply}

{% if mode == "dc" %}
* every RBL held at the precharged level, where the read current is largest
{% for k in range(columns) %}
vrbl{{ k }} rbl{{ k }} 0 {supply}
{% endfor %}
vrbl_lone rbl_lone 0 {supply}

.control
set num_threads=1
op
{% for k in range(columns) %}
let i{{ k }} = -i(vrbl{{ k }})
let v{{ k }} = v(rgnd{{ k }})
print i{{ k }} v{{ k }}
{% endfor %}
let ilone = -i(vrbl_lone)
let ifeet = {% for node in feet %}{% if not loop.first %} + {% endif %}i(vfoot{{ loop.index0 }}){% endfor %}

let vq = v(q{{ columns - 1 }})
let vqb = v(qb{{ columns - 1 }})
print ilone ifeet vq vqb
echo {{ done }}
.endc
{% elif mode == "read" %}
* a lone cell on an ideal foot, whose RGND falls with RWL from the supply to VSS
xideal wwl rwl rgnd_ideal wbl wblb rbl_ideal vdd 0 q_ideal qb_ideal sram8t_vcg_cell
vrgnd_ideal rgnd_ideal 0 {{ ideal }}
.nodeset v(q_ideal)=0 v(qb_ideal)={supply}

* every RBL on the load of a 16-row column, precharged
{% for k in range(columns) %}
crbl{{ k }} rbl{{ k }} 0 {{ rbl_cap }}
.ic v(rbl{{ k }})={supply}
{% endfor %}
crbl_lone rbl_lone 0 {{ rbl_cap }}
.ic v(rbl_lone)={supply}
crbl_ideal rbl_ideal 0 {{ rbl_cap }}
.ic v(rbl_ideal)={supply}

.control
set num_threads=1
tran {{ tstep }} {{ stop }} 0 {{ tmax }}
wrdata read.txt v(rwl) v(rbl_lone) v(rbl_ideal) v(qb_ideal) v(qb{{ columns - 1 }}){% for k in range(columns) %} v(rbl{{ k }}){% endfor %}{% for k in range(columns) %} v(rgnd{{ k }}){% endfor %}

echo {{ done }}
.endc
{% elif mode == "restore" %}
* RBL left low by the read
{% for k in range(columns) %}
vrbl{{ k }} rbl{{ k }} 0 0
{% endfor %}
vrbl_lone rbl_lone 0 0

.control
set num_threads=1
tran {{ tstep }} {{ stop }} 0 {{ tmax }}
wrdata restore.txt v(rwl){% for k in range(columns) %} v(rgnd{{ k }}){% endfor %}

echo {{ done }}
.endc
{% endif %}
.end
