* scaledlib {{ timing_type }} sweep {{ cell }} {{ related_pin }} to {{ output }} {{ output_edge }} at {{ corner }}
.lib "{{ models }}" {{ process }}
.include "{{ subckt }}"
.temp {{ temp }}
.option method=gear autostop

VPWR VPWR 0 {{ vdd }}
VPB VPB 0 {{ vdd }}
VGND VGND 0 0
VNB VNB 0 0
V{{ related_pin }} {{ related_pin }} 0 PWL(0 {{ start_level }} 1 {{ start_level }})
{% for pin in side_pins %}V{{ pin }} {{ pin }} 0 DC 0
{% endfor %}CLOAD {{ output }} 0 1f
Xdut {{ ports | join(" ") }} {{ cell }}
{% if hold_output is not none %}.ic v({{ output }})={{ hold_output }}
{% endif %}
.measure tran delay TRIG v({{ related_pin }}) VAL={{ input_threshold }} {{ input_edge }}=1 TARG v({{ output }}) VAL={{ output_threshold }} {{ output_edge }}=1
.measure tran transition TRIG v({{ output }}) VAL={{ slew_trig }} {{ output_edge }}=1 TARG v({{ output }}) VAL={{ slew_targ }} {{ output_edge }}=1

.control
{% for state in states %}* side state {{ state.label }}
{% for pin in state.levels %}alter @V{{ pin.name }}[dc] = {{ pin.volts }}
{% endfor %}{% for point in state.points %}alter @V{{ related_pin }}[pwl] = [ 0 {{ start_level }} {{ point.ramp_start }} {{ start_level }} {{ point.ramp_end }} {{ end_level }} ]
alter CLOAD = {{ point.load }}
tran {{ step }} {{ point.stop }}
echo point {{ state.label }} {{ point.slew_ns }} {{ point.load_pf }}
{% endfor %}{% endfor %}quit
.endc
.end
