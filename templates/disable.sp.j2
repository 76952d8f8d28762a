{% if kind == "on_resistance" %}* scaledlib on-resistance {{ cell }} {{ output }} at {{ corner }}
{% else %}* scaledlib three_state_disable sweep {{ cell }} {{ related_pin }} to {{ output }} {{ output_edge }} at {{ corner }}
{% endif %}.lib "{{ models }}" {{ process }}
.include "{{ subckt }}"
.temp {{ temp }}
.option method=gear

VPWR VPWR 0 {{ vdd }}
VPB VPB 0 {{ vdd }}
VGND VGND 0 0
VNB VNB 0 0
{% for pin in side_pins %}V{{ pin.name }} {{ pin.name }} 0 DC {{ pin.volts }}
{% endfor %}Xdut {{ ports | join(" ") }} {{ cell }}
{% if kind == "on_resistance" %}V{{ related_pin }} {{ related_pin }} 0 DC {{ enabled_level }}
VOUT {{ output }} 0 DC 0

.control
{% for level in levels %}* driven {{ level.driven }}
{% for pin in level.side %}alter @V{{ pin.name }}[dc] = {{ pin.volts }}
{% endfor %}dc VOUT {{ level.rail }} {{ level.stepped }} {{ level.step }}
let rail_current = i(VOUT)[0]
let step_current = i(VOUT)[1]
print rail_current
print step_current
echo point {{ level.driven }} {{ level.label }}
{% endfor %}quit
.endc
{% else %}V{{ related_pin }} {{ related_pin }} 0 PWL(0 {{ start_level }} 1 {{ start_level }})
VFAR far 0 DC {{ far_level }}
RPULL {{ output }} far {{ resistor }}

.control
{% for point in points %}alter @V{{ related_pin }}[pwl] = [ 0 {{ start_level }} {{ ramp_start }} {{ start_level }} {{ point.ramp_end }} {{ end_level }} ]
tran {{ step }} {{ point.stop }}
meas tran settled find v({{ output }}) at={{ ramp_start }}
let target = settled {{ direction }} {{ threshold }}
meas tran delay trig v({{ related_pin }}) val={{ input_threshold }} {{ input_edge }}=1 targ v({{ output }}) val=$&target {{ output_edge }}=1
echo point {{ point.kind }} {{ point.slew_ns }}
{% endfor %}quit
.endc
{% endif %}.end
