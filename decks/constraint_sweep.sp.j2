* imad constraint sweep: {{ cell }} at {{ corner }}, {{ table }} at {{ entry }}, each trial after a running clock cycle
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}

VDD VDD 0 {{ vdd }}
VSS VSS 0 0
{% for pin in pins %}
V{{ pin }} {{ pin }} 0 PWL({{ trials[0].sources[pin] }})
{% endfor %}
XDUT {{ ports }} {{ cell }}
CLOAD {{ output }} 0 {{ load }}
* the latches hold the output level before the clock cycle writes it again
.ic{% for node, level in initial %} v(xdut.{{ node }})={{ level }}{% endfor %}


.control
set num_threads=1
{% for trial in trials %}
{% for pin in pins %}
alter @V{{ pin }}[pwl] = [ {{ trial.sources[pin] }} ]
{% endfor %}
tran {{ step }} {{ trial.stop }} 0 {{ most_step }}
meas tran start find v({{ output }}) at={{ trial.start }}
meas tran final find v({{ output }}) at={{ trial.end }}
meas tran high max v({{ output }}) from={{ trial.start }} to={{ trial.end }}
{% if moves %}
* an output that never reaches its rail has no delay to measure, and the trial fails on its final level
if {{ settled }}
meas tran delay trig v({{ reference_pin }}) val={{ input_threshold }} td={{ trial.start }} {{ reference_edge }}=1 targ v({{ output }}) val={{ output_threshold }} td={{ trial.start }} {{ output_edge }}=1
else
let delay = -1
end
echo point {{ trial.id }} start=$&start final=$&final high=$&high delay=$&delay
{% else %}
echo point {{ trial.id }} start=$&start final=$&final high=$&high
{% endif %}
{% endfor %}
.endc
.end
