* ota_core, written by lofts.netlist from {{ source }}; do not edit

.subckt ota_core {{ ports | join(" ") }}
{% for label, devices in groups %}

* {{ label }}
{% for connection, device in devices %}
{% for k in range(1, device.units + 1) %}
X{{ connection.name }}_{{ k }} {{ connection.drain }} {{ connection.gate }} {{ connection.source }} {{ connection.bulk }} {{ device.model }} L={{ device.l | number }} W={{ (device.w * device.nf) | number }} nf={{ device.nf }}
{% endfor %}
{% endfor %}
{% endfor %}

.ends ota_core
