* imad constraint start state: {{ cell }} at {{ corner }}, one clock cycle into the state of the trials
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}

VDD VDD 0 {{ vdd }}
VSS VSS 0 0
{% for pin in pins %}
V{{ pin }} {{ pin }} 0 PWL({{ point.sources[pin] }})
{% endfor %}
XDUT {{ ports }} {{ cell }}
CLOAD {{ output }} 0 {{ load }}
* the latches hold the output level before the cycle, whose clock edge writes it again
.ic{% for node, level in initial %} v({{ node }})={{ level }}{% endfor %}


.control
set num_threads=1
tran {{ point.step }} {{ point.stop }}
{% for node in nodes %}
meas tran v_{{ node|lower }} find v(xdut.{{ node }}) at={{ point.at }}
{% endfor %}
{% for node in outputs %}
meas tran v_{{ node|lower }} find v({{ node }}) at={{ point.at }}
{% endfor %}
echo point {{ point.id }}{% for node in nodes %} {{ node|lower }}=$&v_{{ node|lower }}{% endfor %}{% for node in outputs %} {{ node|lower }}=$&v_{{ node|lower }}{% endfor %}

.endc
.end
