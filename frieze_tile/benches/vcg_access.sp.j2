* {{ array }} read of row {{ row }} through the ports, {{ corner }}
.include {{ header }}
.include {{ netlist }}
.param supply={{ supply }}
.options klu
{% if shunt %}* a shunt of {{ shunt }} ohm at every node, without which the operating point of the
* rc-extracted array falls back to gmin stepping or fails
.options rshunt={{ shunt }}
{% endif %}
xdut {{ ports }} {{ array }}
vdd vdd 0 {supply}
vss vss 0 0
vrwl rwl 0 pwl({{ rwl }})
vpre pre_n 0 pwl({{ pre_n }})
{{ states }}

.control
set num_threads=1
tran {{ tstep }} {{ stop }} 0 {{ tmax }}
wrdata vcg_access.txt v(rwl) v(pre_n) {{ probes }} v(rgnd{{ row }})
echo {{ done }}
.endc
.end
