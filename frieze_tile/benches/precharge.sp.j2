* sram8t_col16 precharge of RBL from 0 V, every row written first, {{ corner }}
{% include "column.sp.j2" %}
vwwl wwl 0 pwl({{ wwl }})
vrwl rwl 0 0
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
wrdata precharge.txt v(pre_n) v(rbl)
echo {{ done }}
.endc
.end
