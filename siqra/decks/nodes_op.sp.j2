{#- ----------------------------------------------------------------------------
    nodes_op.sp.j2: node search operating point of one vector
    ---------------------------------------------------------------------------- -#}
* siqra node search: {{ cell }} at {{ vector_text }}
{{ identity -}}
* ---------------------------------------------------------------------------
* Two copies of the cell for each candidate net, one held low by .nodeset and
* one held high; one operating point solves them all.
* ---------------------------------------------------------------------------
{{ models -}}
.temp {{ temp_c }}
* Newton must converge directly: gmin and source stepping drop .nodeset
.options itl1={{ iterations }}

{{ subckt }}

* supplies and inputs
VPWR vpwr 0 {{ vdd }}
{% for pin, level in inputs -%}
V{{ pin }} in_{{ pin | lower }} 0 {{ level }}
{% endfor %}
* copies
{% for copy in copies -%}
X{{ copy.name }} {{ copy.ports }} {{ cell }}
.nodeset v({{ copy.probe }})={{ copy.level }}
{% endfor %}
.control
op
echo "siqra: op begin"
{% for copy in copies -%}
print {{ copy.prints }}
{% endfor -%}
echo "siqra: op end"
.endc
.end
