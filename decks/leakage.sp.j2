* imad leakage: {{ cell }} at {{ corner }}
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}
{% for name in inputs %}
.param level_{{ name }}=0
{% endfor %}

VDD VDD 0 {{ vdd }}
VSS VSS 0 0
{% for name in inputs %}
V{{ name }} {{ name }} 0 'level_{{ name }}'
{% endfor %}
XDUT {{ ports }} {{ cell }}

.control
set num_threads=1
{% for point in points %}
{% for name, level in point.state %}
alterparam level_{{ name }}={{ level }}
{% endfor %}
reset
op
let power = -({{ vdd }}*i(VDD){% for name, level in point.state %} + {{ level }}*i(V{{ name }}){% endfor %})
echo point {{ point.id }} power=$&power
{% endfor %}
.endc
.end
