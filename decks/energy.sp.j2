* imad internal energy: {{ cell }} {{ pin }} {{ input_edge }} to {{ output }} {{ output_edge }} at {{ corner }}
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

.control
set num_threads=1
{% for point in points %}
alter @V{{ pin }}[pwl] = [ {{ point.pwl }} ]
alter CLOAD = {{ point.load }}
tran {{ point.step }} {{ point.stop }}
meas tran charge integ i(VDD) from={{ t0 }} to={{ point.end }}
meas tran final avg i(VDD) from={{ point.tail }} to={{ point.end }}
meas tran settled find v({{ output }}) at={{ point.end }}
echo point {{ point.id }} charge=$&charge final=$&final settled=$&settled window={{ point.window }}
{% endfor %}
.endc
.end
