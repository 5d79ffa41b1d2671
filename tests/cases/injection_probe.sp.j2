{#- ----------------------------------------------------------------------------
    injection_probe.sp.j2: one injection, waveforms written out
    ---------------------------------------------------------------------------- -#}
* injection probe: {{ title }}
{{ models }}
.temp 25

{% if subckt %}{{ subckt }}
Vdd vdd 0 {{ vdd }}
{% for name, level in inputs -%}
Vi_{{ name }} {{ name }} 0 {{ level }}
{% endfor -%}
Xcell {{ ports }} {{ cell }}
Cq {{ load_pin }} 0 5f
{% else %}Vheld {{ node }} 0 {{ node_level }}
{% endif %}
{% if injection == "pmos" %}Vhigh high 0 {{ vcch }}
Vp pgate 0 PWL(0 0 0.2n 0 0.25n {{ vcch }})
Xpreset cap pgate high high sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
Vs shaper 0 {{ vcch }}
Vedge e0 0 PULSE({{ vcch }} 0 1.5n 1p 1p {{ flat }} 1)
{% set n, p, l = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", 0.5 %}
{% set device, body, half = "sky130_fd_pr__pfet_g5v0d10v5", "high", vcch / 2 %}
{% else %}Vp pgate 0 PWL(0 {{ vdd }} 0.2n {{ vdd }} 0.25n 0)
Xpreset cap pgate 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Vs shaper 0 {{ vdd }}
Vedge e0 0 PULSE(0 {{ vdd }} 1.5n 1p 1p {{ flat }} 1)
{% set n, p, l = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", 0.15 %}
{% set device, body, half = "sky130_fd_pr__nfet_01v8", "0", vdd / 2 %}
{% endif %}
{% for k in range(1, 5) -%}
Xup{{ k }} e{{ k }} e{{ k - 1 }} shaper shaper {{ p }} w=0.84 l={{ l }}
Xdn{{ k }} e{{ k }} e{{ k - 1 }} 0 0 {{ n }} w=0.42 l={{ l }}
{% endfor %}
Cstore cap 0 {{ csn_ff }}f
Xinject {{ node }} e4 cap {{ body }} {{ device }} w={{ w }} l={{ sl }} ad={{ w * 0.29 }} as={{ w * 0.29 }} pd={{ 2 * (w + 0.29) }} ps={{ 2 * (w + 0.29) }}
Xhalf {{ node }} e3 {{ node }} {{ body }} {{ device }} w={{ w / 2 }} l={{ sl }} ad={{ w * 0.145 }} as={{ w * 0.145 }} pd={{ 2 * (w / 2 + 0.29) }} ps={{ 2 * (w / 2 + 0.29) }}
.ic v(cap)={{ vcch if injection == "pmos" else 0 }}{% if subckt %} v({{ node }})={{ node_start }} v({{ partner }})={{ partner_start }}{% endif %}

.control
tran {{ step }} {{ stop }}
wrdata {{ out }} v(e4) v(cap){% if subckt %} v({{ node }}) v({{ partner }}){% endif %}

.endc
.end
