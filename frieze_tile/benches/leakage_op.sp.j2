* {{ cell }} leakage at its operating point, {{ state }}, {{ pattern }} stored, {{ corner }}
.include {{ header }}
.include {{ netlist }}

xdut {{ ports }} {{ cell }}
{% for name, node, level in sources %}v{{ name }} {{ node }} 0 dc {{ level }}
{% endfor %}
.nodeset {{ nodeset }}

.control
set num_threads=1
op
{% for name, node, level in sources %}print i(v{{ name }})
{% endfor %}echo {{ done }}
.endc
.end
