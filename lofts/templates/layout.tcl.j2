# written by lofts.layout from design/sizing.toml and lofts/floorplans.toml; do not edit
drc off
{% for cell in cells %}
# {{ cell.name }}
load {{ cell.name }} -force
{% for name, x, y, gencell in cell.instances -%}
box {{ x }} {{ y }} {{ x }} {{ y }}
{{ gencell }}
{% endfor -%}
{% for child, x, y in cell.children -%}
getcell {{ child }} child 0 0 parent {{ x }} {{ y }}
{% endfor -%}
{% for layer, rect in cell.paint -%}
box {{ rect }}
paint {{ layer }}
{% endfor -%}
{% for name, rect, layer in cell.labels -%}
box {{ rect }}
label {{ name }} c {{ layer }}
port make {{ loop.index }}
{% endfor -%}
{% for name, rect, layer in cell.names -%}
box {{ rect }}
label {{ name }} c {{ layer }}
{% endfor -%}
save {{ cell.name }}
{% endfor %}
{% for name, path in gds -%}
load {{ name }}
select top cell
gds write {{ path }}
{% endfor -%}
puts "LOFTS DONE"
quit -noprompt
