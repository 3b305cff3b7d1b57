.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for label, devices in cell.groups %}

* {{ label }}
{% for connection, device in devices %}
{% for k in range(1, device.units + 1) %}
X{{ connection.name }}_{{ k }} {{ connection.drain }} {{ connection.gate }} {{ connection.source }} {{ connection.bulk }} {{ device.model }} L={{ device.l | number }} W={{ (device.w * device.nf) | number }} nf={{ device.nf }}
{% endfor %}
{% endfor %}
{% endfor %}

.ends {{ cell.name }}
