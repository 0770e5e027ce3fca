* imad constraint trials: {{ cell }} at {{ corner }}, benches that start from one state
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}

VDD VDD 0 {{ vdd }}
VSS VSS 0 0
{% for pin in pins %}
V{{ pin }} {{ pin }} 0 PWL({{ points[0].sources[pin] }})
{% endfor %}
XDUT {{ ports }} {{ cell }}
CLOAD {{ output }} 0 {{ load }}
* every node starts where the start cycle of this state left it, so no earlier clock edge is simulated
.ic{% for node, level in initial %} v({{ node }})={{ level }}{% endfor %}


.control
set num_threads=1
* each trial alters its inputs in place, because a reset would parse the models again
{% for point in points %}
{% for pin in pins %}
alter @V{{ pin }}[pwl] = [ {{ point.sources[pin] }} ]
{% endfor %}
tran {{ point.step }} {{ point.stop }}
meas tran start find v({{ output }}) at={{ point.before }}
meas tran late find v({{ output }}) at={{ point.late }}
meas tran final find v({{ output }}) at={{ point.end }}
meas tran high max v({{ output }}) from={{ point.reference }} to={{ point.end }}
meas tran low min v({{ output }}) from={{ point.reference }} to={{ point.end }}
{% if point.relaxed %}
meas tran delay trig v({{ point.reference_pin }}) val={{ point.input_threshold }} td={{ point.before }} {{ point.reference_edge }}=1 targ v({{ output }}) val={{ point.output_threshold }} td={{ point.before }} {{ point.output_edge }}=1
echo point {{ point.id }} start=$&start late=$&late final=$&final high=$&high low=$&low delay=$&delay
{% else %}
echo point {{ point.id }} start=$&start late=$&late final=$&final high=$&high low=$&low
{% endif %}
{% endfor %}
.endc
.end
