* {{ array }} precharge of every RBL from 0 V, every cell storing {{ stored }}, {{ corner }}
.include {{ header }}
.include {{ netlist }}
.param supply={{ supply }}
.options klu
{% if shunt %}* the shunt of the access deck, without which the operating point of the rc-extracted
* array falls back to gmin stepping or fails
.options rshunt={{ shunt }}
{% endif %}
xdut {{ ports }} {{ array }}
vdd vdd 0 {supply}
vss vss 0 0
vpre pre_n 0 pwl({{ pre_n }})
{{ states }}

* every RBL is held at 0 V through its port until PRE_N starts to fall
vground ground 0 0
vhold hold 0 pwl({{ hold }})
{{ holds }}
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
save v(pre_n) {{ probes }}
tran {{ tstep }} {{ stop }} 0 {{ tmax }}
wrdata vcg_precharge.txt v(pre_n) {{ probes }}
echo {{ done }}
.endc
.end
