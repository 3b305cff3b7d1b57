* {{ cell.name }}, written by lofts.netlist from {{ source }}; do not edit

{% include "subckt.spice.j2" %}
