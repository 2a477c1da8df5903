* sram8t_col16 read of row {{ row }} through the ports, {{ corner }}
{% include "column.sp.j2" %}
vwwl_all wwl_all 0 pwl({{ wwl_all }})
vwwl_row wwl_row 0 pwl({{ wwl_row }})
vrwl rwl 0 pwl({{ rwl }})
vwbl wbl 0 pwl({{ wbl }})
vwblb wblb 0 pwl({{ wblb }})
vpre pre_n 0 pwl({{ pre_n }})

* RBL is held at 0 V through its port until PRE_N starts to fall
vground ground 0 0
sground rbl ground hold 0 hold_switch
vhold hold 0 pwl({{ hold }})
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
tran {{ tstep }} {{ stop }} 0 {{ tmax }}
wrdata access.txt v(rwl) v(pre_n) v(rbl) v(xdut.qb_r{{ row }}_c1)
echo {{ done }}
.endc
.end
