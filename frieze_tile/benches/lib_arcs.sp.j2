* {{ cell }} {{ title }}, {{ corner }}
.include {{ header }}
.include {{ netlist }}
.param supply={{ supply }}

xdut {{ ports }} {{ cell }}
vvdd vdd 0 {supply}
vvss vss 0 0
{% for name, node, wave in sources %}v{{ name }} {{ node }} 0 pwl({{ wave }})
{% endfor %}{% for name, node, value in loads %}c{{ name }} {{ node }} 0 {{ value }}
{% endfor %}{% if ic %}.ic {{ ic }}
{% endif %}{% if nodeset %}.nodeset {{ nodeset }}
{% endif %}
.control
set num_threads=1
{% for run in runs %}{% for line in run.alter %}{{ line }}
{% endfor %}{% if run.until %}stop when {{ run.until }}
{% endif %}{{ run.analysis }}
{{ run.output }}
{% if run.until %}delete all
{% endif %}{% endfor %}echo {{ done }}
.endc
.end
