* imad constraint trials: {{ cell }} {{ kind }} {{ table }} at {{ corner }}
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}

VDD VDD 0 {{ vdd }}
VSS VSS 0 0
{% for pin, level in levels %}
V{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
{% for pin in moving %}
V{{ pin }} {{ pin }} 0 PWL({{ points[0].sources[pin] }})
{% endfor %}
XDUT {{ ports }} {{ cell }}
CLOAD {{ output }} 0 {{ load }}
* the latch nodes start in the state that the trial needs, so no earlier clock edge is simulated
.ic{% for node, level in initial %} v(xdut.{{ node }})={{ level }}{% endfor %}


.control
set num_threads=1
* each trial alters its input edges in place, because a reset would parse the models again
{% for point in points %}
{% for pin in moving %}
alter @V{{ pin }}[pwl] = [ {{ point.sources[pin] }} ]
{% endfor %}
tran {{ point.step }} {{ point.stop }}
meas tran start find v({{ output }}) at={{ point.before }}
meas tran late find v({{ output }}) at={{ point.late }}
meas tran final find v({{ output }}) at={{ point.end }}
meas tran high max v({{ output }}) from={{ point.reference }} to={{ point.end }}
meas tran low min v({{ output }}) from={{ point.reference }} to={{ point.end }}
{% if point.relaxed %}
meas tran delay trig v({{ reference_pin }}) val={{ input_threshold }} {{ reference_edge }}=1 targ v({{ output }}) val={{ output_threshold }} {{ output_edge }}=1
echo point {{ point.id }} start=$&start late=$&late final=$&final high=$&high low=$&low delay=$&delay
{% else %}
echo point {{ point.id }} start=$&start late=$&late final=$&final high=$&high low=$&low
{% endif %}
{% endfor %}
.endc
.end
