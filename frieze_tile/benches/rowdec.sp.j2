* {{ decoder }} wordlines of rows {{ group }} on the load of a {{ columns }}-cell row, {{ corner }}
.include {{ header }}
.include {{ netlist }}
.include {{ loads }}
.param supply={{ supply }}
.options klu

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
