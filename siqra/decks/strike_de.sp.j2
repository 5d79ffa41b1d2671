{#- ----------------------------------------------------------------------------
    strike_de.sp.j2: double-exponential bisection of one node
    ---------------------------------------------------------------------------- -#}
* siqra double-exponential bisection: {{ cell }} {{ role }} ({{ net }}) at {{ state }}, {{ strike }} drain strike, {{ vdd }} V
{{ identity -}}
{% import "parts.sp.j2" as parts with context -%}
* ---------------------------------------------------------------------------
* Current of eq. (1) of the switched-capacitor paper into one storage node,
* bisected on Q_total in log space; every step prints its verdict.
* ---------------------------------------------------------------------------
{{ models -}}
.temp {{ temp_c }}

{{ subckt }}

* supplies and inputs at the hold vector
VPWR vpwr 0 {{ vdd }}
{% for pin, level in inputs -%}
V{{ pin }} {{ pin | lower }} 0 {{ level }}
{% endfor -%}
XDUT {{ ports }} {{ cell }}
Cload {{ output | lower }} 0 {{ load_ff }}f

{{ parts.strike_source(strike, probe, t_strike, tau_r, tau_f, forced) }}

.ic v({{ probe }})={{ node_level }} v({{ partner_probe }})={{ partner_level }}

{{ parts.bisection() }}
.end
