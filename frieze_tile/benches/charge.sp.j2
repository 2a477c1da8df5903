* {{ title }}, {{ corner }}
.include {{ header }}
.include {{ netlist }}
.param supply={{ supply }}
{% if options %}.options {{ options }}
{% endif %}
{{ circuit }}
vnode {{ node }} 0 dc {{ low }} ac 1
{% if nodeset %}.nodeset {{ nodeset }}
{% endif %}
.control
set num_threads=1
dc vnode {{ low }} {{ high }} {{ step }}
wrdata current.txt i(vnode)
foreach bias {{ biases }}
  alter vnode dc = $bias
  ac lin 1 {{ frequency }} {{ frequency }}
  let cap = -imag(i(vnode)) / (2 * pi * {{ frequency }})
  echo "cap $bias $&cap"
  destroy
end
echo {{ done }}
.endc
.end
