# written by lofts.layout from design/sizing.toml; do not edit
drc off
load {{ cell }} -force

# devices
{% for name, x, y, gencell in instances -%}
box {{ x }} {{ y }} {{ x }} {{ y }}
{{ gencell }}
{% endfor %}
# rings and wiring
{% for layer, rect in paint -%}
box {{ rect }}
paint {{ layer }}
{% endfor %}
# ports
{% for name, rect in labels -%}
box {{ rect }}
label {{ name }} c metal3
port make {{ loop.index }}
{% endfor %}
select top cell
gds write {{ gds }}
puts "LOFTS DONE"
quit -noprompt
