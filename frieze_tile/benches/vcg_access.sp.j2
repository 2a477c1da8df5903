* {{ array }} read of row {{ row }} through the ports, {{ corner }}
.include {{ header }}
.include {{ netlist }}
.param supply={{ supply }}
.options klu
* Without a shunt of 1e15 ohm at every node, the operating point of the rc-extracted sky130A
* array fell back to gmin stepping and took 12 minutes; each shunt carries below 1 fA.
.options rshunt=1e15

xdut {{ ports }} {{ array }}
vdd vdd 0 {supply}
vss vss 0 0
vwwl_all wwl_all 0 pwl({{ wwl_all }})
vwwl_row wwl_row 0 pwl({{ wwl_row }})
vrwl rwl 0 pwl({{ rwl }})
vwbl_0 wbl_0 0 pwl({{ wbl_0 }})
vwblb_0 wblb_0 0 pwl({{ wblb_0 }})
vwbl_1 wbl_1 0 pwl({{ wbl_1 }})
vwblb_1 wblb_1 0 pwl({{ wblb_1 }})
vpre pre_n 0 pwl({{ pre_n }})

* every RBL is held at 0 V through its port until PRE_N starts to fall
vground ground 0 0
vhold hold 0 pwl({{ hold }})
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
{% for c in range(cols) %}shold{{ c }} rbl{{ c }} ground hold 0 hold_switch
{% endfor %}
.control
set num_threads=1
tran {{ tstep }} {{ stop }} 0 {{ tmax }}
wrdata vcg_access.txt v(rwl) v(pre_n) {{ probes }} v(rgnd{{ row }})
echo {{ done }}
.endc
.end
