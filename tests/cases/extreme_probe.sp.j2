{#- ----------------------------------------------------------------------------
    extreme_probe.sp.j2: one strike at a table charge
    ---------------------------------------------------------------------------- -#}
* siqra extreme probe: {{ cell }} {{ role }} ({{ net }}) at {{ state }}, {{ strike }} drain strike, {{ vdd }} V, {{ charge }} C
{{ identity -}}
* ---------------------------------------------------------------------------
* Written for the extreme-voltage test. One transient at the upsetting end of
* a table row's bracket, no bisection and no .control block; .meas reads the
* struck node's extreme. The run is as long as the bisection's longest
* doubled window: a node whose dip stays inside the rails has its settled
* level after the flip as its extreme, so the run must see it settle.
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

* strike through a 0 V sense source, at its full amplitude
{% if strike == "nmos" -%}
Vsense {{ probe }} strike 0
Istrike strike 0 EXP(0 {{ amp }} {{ t_strike }} {{ tau_r }} {{ t_strike }} {{ tau_f }})
{% else -%}
Vsense strike {{ probe }} 0
Istrike vpwr strike EXP(0 {{ amp }} {{ t_strike }} {{ tau_r }} {{ t_strike }} {{ tau_f }})
{% endif %}
* time points around the strike, as in the bisection
Vforce force 0 PWL({{ forced }})
Rforce force 0 1k

.ic v({{ probe }})={{ node_level }} v({{ partner_probe }})={{ partner_level }}

.tran {{ t_step }} {{ stop }}
.meas tran probe_extreme {{ "MIN" if strike == "nmos" else "MAX" }} v({{ probe }})
.meas tran partner_extreme {{ "MIN" if strike == "nmos" else "MAX" }} v({{ partner_probe }})
.meas tran probe_end FIND v({{ probe }}) AT={{ stop }}
.meas tran delivered INTEG i(vsense) FROM=0 TO={{ stop }}
.end
