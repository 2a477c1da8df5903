* {{ decoder }} wordlines of rows {{ group }} on the load of a {{ columns }}-cell row, {{ corner }}
.include {{ header }}
.include {{ netlist }}
.include {{ loads }}
.param supply={{ supply }}
.options klu
* With ngspice's default trtol of 7 and steps of up to 0.5 ns, the wordlines of one ihp-sg13g2
* cycle crossed half the supply up to 9% late and the highest unselected wordline read a third
* low, against steps of 10 ps. A trtol of 1 came within 2.3% of the times and 1.5% of the level.
.options trtol=1

xdut {{ ports }} {{ decoder }}
vdd vdd 0 {supply}
vss vss 0 0
{{ sources }}

{{ rows }}

.control
set num_threads=1
tran {{ tstep }} {{ stop }} 0 {{ tmax }}
wrdata rowdec.txt {{ probes }}
{{ measures }}
echo {{ done }}
.endc
.end
