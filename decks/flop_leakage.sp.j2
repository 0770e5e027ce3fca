* imad leakage of one stored state: {{ cell }} {{ when }} at {{ corner }}
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}

VDD VDD 0 {{ vdd }}
VSS VSS 0 0
{% for name, level in state %}
V{{ name }} {{ name }} 0 {{ level }}
{% endfor %}
XDUT {{ ports }} {{ cell }}
* both stored states solve the operating point, so the latch nodes are guided to the one named
.nodeset{% for node, level in initial %} v(xdut.{{ node }})={{ level }}{% endfor %}


.control
set num_threads=1
op
let power = -({{ vdd }}*i(VDD){% for name, level in state %} + {{ level }}*i(V{{ name }}){% endfor %})
let stored = v({{ output }})
echo point {{ id }} power=$&power stored=$&stored
.endc
.end
