* imad pin capacitance: {{ cell }} {{ pin }} at {{ corner }}
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}
.param start=0 end={{ vdd }}

VDD VDD 0 {{ vdd }}
VSS VSS 0 0
{% for name, level in side %}
V{{ name }} {{ name }} 0 {{ level }}
{% endfor %}
V{{ pin }} {{ pin }} 0 PWL(0 'start' {{ t0 }} 'start' {{ t1 }} 'end')
XDUT {{ ports }} {{ cell }}
{% for name in outputs %}
CLOAD_{{ name }} {{ name }} 0 {{ load }}
{% endfor %}
{% if initial %}
* the latch nodes start in a stored state, so the swing does not wait on the operating point to pick one
.ic{% for node, level in initial %} v(xdut.{{ node }})={{ level }}{% endfor %}

{% endif %}

.control
set num_threads=1
{% for point in points %}
alterparam start={{ point.start }}
alterparam end={{ point.end }}
reset
tran {{ step }} {{ stop }}
meas tran charge integ i(V{{ pin }}) from={{ t0 }} to={{ end_time }}
meas tran final avg i(V{{ pin }}) from={{ tail }} to={{ end_time }}
echo point {{ point.id }} charge=$&charge final=$&final
{% endfor %}
.endc
.end
