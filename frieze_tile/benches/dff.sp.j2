* {{ cell }} capture at the rising edge and hold, {{ corner }}
.include {{ header }}
.include {{ netlist }}
.param supply={{ supply }}

xdut d clk q vdd vss {{ cell }}
vdd vdd 0 {supply}
vss vss 0 0
vd d 0 pwl({{ d }})
vclk clk 0 pwl({{ clk }})
cload q 0 {{ load }}

.control
set num_threads=1
tran {{ tstep }} {{ stop }}
wrdata dff.txt v(clk) v(d) v(q)
echo {{ done }}
.endc
.end
