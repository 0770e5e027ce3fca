* imad timed path {{ case }} of designs/paths at {{ corner }}: the mapped design at transistor level
.lib cornerMOSlv.lib {{ section }}
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}
.temp {{ temp }}

VDD VDD 0 {{ vdd }}
VSS VSS 0 0
V{{ clock }} {{ clock }} 0 PWL({{ clock_pwl }})
V{{ reset }} {{ reset }} 0 {{ vdd }}
{% for net, level in inputs %}
V{{ net }} {{ net }} 0 {{ level }}
{% endfor %}
{% if drive %}
* a stage study drives this one pin from a source of its own
V{{ drive.net }} {{ drive.net }} 0 PWL(
{% for line in drive.lines %}
{{ line }}
{% endfor %}
+ )
{% endif %}
{% for instance in instances %}
X{{ instance.name }} {{ instance.nets | join(' ') }} {{ instance.cell }}
{% endfor %}
* every register starts from its latch levels in the state of the case's vector, every other net near its level
.ic{% for node, level in initial %} v({{ node }})={{ level }}{% endfor %}

.nodeset{% for node, level in nodeset %} v({{ node }})={{ level }}{% endfor %}


.control
set num_threads=1
{% if not waveform %}
stop when v({{ target }}) {{ stop_sense }} {{ stop_level }}
{% endif %}
tran {{ step }} {{ stop }}
meas tran arrival trig v({{ clock }}) val={{ threshold }} rise=1 targ v({{ target }}) val={{ output_threshold }} {{ edge }}=1
{% for name, net, level in checks %}
meas tran {{ name }} find v({{ net }}) at={{ before }}
{% endfor %}
{% for name, net, edge, level in crossings %}
meas tran {{ name }} trig v({{ clock }}) val={{ threshold }} rise=1 targ v({{ net }}) val={{ level }} {{ edge }}=1
{% endfor %}
{% if waveform %}
set wr_singlescale
set wr_vecnames
wrdata {{ waveform }}{% for net in probes %} v({{ net }}){% endfor %}

{% endif %}
echo point {{ case }} arrival=$&arrival{% for name, net, level in checks %} {{ name }}=$&{{ name }}{% endfor %}{% for name, net, edge, level in crossings %} {{ name }}=$&{{ name }}{% endfor %}

.endc
.end
