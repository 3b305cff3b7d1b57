* tunable_ota with its cells, written by lofts.netlist from {{ source }}; do not edit
{% for cell in cells %}

{% include "subckt.spice.j2" %}
{% endfor %}

.subckt tunable_ota {{ ports | join(" ") }}
{% for instance in instances %}
{{ instance.name }} {{ instance.nets | join(" ") }} {{ instance.cell }}
{% endfor %}
.ends tunable_ota
