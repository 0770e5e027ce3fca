* imad gate charge: {{ label }}
{% if section %}
.lib cornerMOSlv.lib {{ section }}
{% endif %}
.temp {{ temp }}
.param start={{ starts[0].volts }} ramp={{ ramps[0].time }}

VG gate 0 PWL(0 'start' 'ramp' {{ stop }})
VB body 0 0
{% for line in device %}
{{ line }}
{% endfor %}

.control
set num_threads=1
{% for start in starts %}
alterparam start={{ start.volts }}
{% for ramp in ramps %}
alterparam ramp={{ ramp.time }}
reset
tran {{ ramp.step }} {{ ramp.time }}
meas tran charge integ i(VG) from=0 to={{ ramp.time }}
echo point {{ start.id }}_{{ ramp.id }} charge=$&charge
{% endfor %}
dc VG {{ start.sweep_low }} {{ start.sweep_high }} {{ sweep_step }}
meas dc leak integ i(VG) from={{ start.low }} to={{ start.high }}
let first = v(gate)[0]
let last = v(gate)[length(v(gate)) - 1]
echo point {{ start.id }}_dc leak=$&leak first=$&first last=$&last
{% endfor %}
.endc
.end
