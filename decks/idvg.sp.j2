* imad Id-Vg: {{ cell }} pMOS and nMOS, {{ label }} at {{ corner }}
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}
.param drain={{ pmos_drain }}

VDD VDD 0 {{ vdd }}
VSS VSS 0 0
V{{ output }} {{ output }} 0 'drain'
V{{ input }} {{ input }} 0 0
XDUT {{ ports }} {{ cell }}

.control
set num_threads=1
set wr_singlescale
set numdgt=12
{% for sweep in sweeps %}
alterparam drain={{ sweep.drain }}
reset
dc V{{ input }} 0 {{ vdd }} {{ step }}
wrdata {{ sweep.file }} i({{ sweep.supply }})
let count = length(v({{ input }}))
echo point {{ sweep.id }} count=$&count
{% endfor %}
.endc
.end
