* scaledlib pin capacitance {{ cell }} {{ pin }} at {{ corner }}
.lib "{{ models }}" {{ process }}
.include "{{ subckt }}"
.temp {{ temp }}
.option method=gear

VPWR VPWR 0 {{ vdd }}
VPB VPB 0 {{ vdd }}
VGND VGND 0 0
VNB VNB 0 0
V{{ pin }} {{ pin }} 0 PWL(0 0 1 0)
{% for name in side_pins %}V{{ name }} {{ name }} 0 DC 0
{% endfor %}Xdut {{ ports | join(" ") }} {{ cell }}

.measure tran charge INTEG i(V{{ pin }}) FROM={{ from }} TO={{ to }}

.control
{% for state in states %}{% for level in state.levels %}alter @V{{ level.name }}[dc] = {{ level.volts }}
{% endfor %}{% for edge in state.edges %}alter @V{{ pin }}[pwl] = [ 0 {{ edge.start }} {{ ramp_start }} {{ edge.start }} {{ ramp_end }} {{ edge.end }} ]
tran {{ step }} {{ stop }}
echo point {{ state.label }} {{ edge.name }}
{% endfor %}{% endfor %}quit
.endc
.end
