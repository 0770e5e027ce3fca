* imad delay and slew, and internal energy where the point is on the power index: {{ cell }} {{ pin }} {{ input_edge }} to {{ output }} {{ output_edge }} at {{ corner }}
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}

VDD VDD 0 {{ vdd }}
VSS VSS 0 0
{% for name, level in side %}
V{{ name }} {{ name }} 0 {{ level }}
{% endfor %}
V{{ pin }} {{ pin }} 0 PWL({{ points[0].pwl }})
XDUT {{ ports }} {{ cell }}
CLOAD {{ output }} 0 {{ points[0].load }}
{% if initial %}
* the latch nodes start in the state that the edge needs
.ic{% for node, level in initial %} v(xdut.{{ node }})={{ level }}{% endfor %}

{% endif %}

.control
set num_threads=1
* each point alters the input edge and the load in place, because a reset would parse the models again, which
* cost a flip-flop deck half of its CPU time
{% for point in points %}
{% for source, value in point.alters %}
alter {{ source }} dc = {{ value }}
{% endfor %}
alter @V{{ pin }}[pwl] = [ {{ point.pwl }} ]
alter CLOAD = {{ point.load }}
{% if not point.energy %}
* the transient ends once the output has passed every measured threshold and the input its own, because a slow
* input into a light load can finish the output edge before the input reaches its threshold (a negative delay)
stop when v({{ output }}) {{ ">" if output_edge == "rise" else "<" }} {{ stop_level }} when v({{ pin }}) {{ ">" if input_edge == "rise" else "<" }} {{ input_threshold }}
{% endif %}
tran {{ point.step }} {{ point.stop }}
meas tran delay trig v({{ pin }}) val={{ input_threshold }} {{ input_edge }}=1 targ v({{ output }}) val={{ output_threshold }} {{ output_edge }}=1
meas tran slew trig v({{ output }}) val={{ slew_from }} {{ output_edge }}=1 targ v({{ output }}) val={{ slew_to }} {{ output_edge }}=1
{% if initial %}
meas tran start find v({{ output }}) at={{ before }}
{% endif %}
{% if point.energy %}
meas tran charge integ i(VDD) from={{ t0 }} to={{ point.end }}
meas tran final avg i(VDD) from={{ point.tail }} to={{ point.end }}
meas tran settled find v({{ output }}) at={{ point.end }}
echo point {{ point.id }} delay=$&delay slew=$&slew{{ " start=$&start" if initial else "" }} charge=$&charge final=$&final settled=$&settled window={{ point.window }}
{% else %}
echo point {{ point.id }} delay=$&delay slew=$&slew{{ " start=$&start" if initial else "" }}
delete all
{% endif %}
{% endfor %}
.endc
.end
