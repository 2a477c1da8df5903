* sram8t_array_16x16 writes and reads of the corner words through the ports, {{ corner }}
.include {{ header }}
.include {{ netlist }}
.param supply={{ supply }}
.options klu

xdut {{ ports }} sram8t_array_16x16
vdd vdd 0 {supply}
vss vss 0 0
{% for name, text in waves.items() %}v{{ name }} {{ name }} 0 pwl({{ text }})
{% endfor %}
.control
set num_threads=1
tran {{ tstep }} {{ stop }} 0 {{ tmax }}
wrdata pattern.txt{% for c in range(columns) %} v(rbl{{ c }}){% endfor %}

echo {{ done }}
.endc
.end
