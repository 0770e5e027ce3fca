* imad delay and slew: {{ cell }} {{ pin }} {{ input_edge }} to {{ output }} {{ output_edge }} at {{ corner }}
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}
.param ramp=1n load=1f

VDD VDD 0 {{ vdd }}
VSS VSS 0 0
{% for name, level in side %}
V{{ name }} {{ name }} 0 {{ level }}
{% endfor %}
V{{ pin }} {{ pin }} 0 PWL(0 {{ start }} {{ t0 }} {{ start }} '{{ t0 }}+ramp' {{ end }})
XDUT {{ ports }} {{ cell }}
CLOAD {{ output }} 0 'load'

.control
set num_threads=1
{% for point in points %}
alterparam ramp={{ point.ramp }}
alterparam load={{ point.load }}
reset
tran {{ point.step }} {{ point.stop }}
meas tran delay trig v({{ pin }}) val={{ input_threshold }} {{ input_edge }}=1 targ v({{ output }}) val={{ output_threshold }} {{ output_edge }}=1
meas tran slew trig v({{ output }}) val={{ slew_from }} {{ output_edge }}=1 targ v({{ output }}) val={{ slew_to }} {{ output_edge }}=1
echo point {{ point.id }} delay=$&delay slew=$&slew
{% endfor %}
.endc
.end
