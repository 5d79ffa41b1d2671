{#- ----------------------------------------------------------------------------
    strike_written.sp.j2: bisection of a node written just before
    ---------------------------------------------------------------------------- -#}
* siqra written-state bisection: {{ cell }} {{ role }} ({{ net }}) at {{ state }}, {{ strike }} drain strike, {{ vdd }} V
{{ identity -}}
{% import "parts.sp.j2" as parts with context -%}
* ---------------------------------------------------------------------------
* Written for the stored-state test. The study's bisection, but the stored
* level comes from a clocked write instead of .ic: a first clock pulse with
* D low clears the register, a second with D high writes the 1, and D
* returns low once CLK has fallen, so the inputs end at the hold vector.
* The strike comes {{ delay_ns }} ns after the CLK falling edge at {{ t_close_ns }} ns
* that closes the slave on the written 1. The window runs as long after the
* strike as the study's, so the verdict rule is unchanged. The .control
* block is the study deck's, with a print of the stored levels added. The
* printed extreme spans the whole run, write included.
* ---------------------------------------------------------------------------
{{ models -}}
.temp {{ temp_c }}

{{ subckt }}

* supplies and the writing inputs
VPWR vpwr 0 {{ vdd }}
{% for pin, wave in waves -%}
V{{ pin }} {{ pin | lower }} 0 PWL({{ wave }})
{% endfor -%}
XDUT {{ ports }} {{ cell }}
Cload {{ output | lower }} 0 {{ load_ff }}f

{{ parts.strike_source(strike, probe, t_strike, tau_r, tau_f, forced) }}

{% call parts.bisection() %}
    * stored levels before the write and the strike
    if k eq 0
      meas tran cleared_node find v({{ probe }}) at={{ t_cleared }}
      echo siqra: before write node $&cleared_node
      meas tran before_node find v({{ probe }}) at={{ t_look }}
      meas tran before_partner find v({{ partner_probe }}) at={{ t_look }}
      meas tran before_stack find v({{ stack_probe }}) at={{ t_look }}
      echo siqra: before strike node $&before_node partner $&before_partner stack $&before_stack
    end
{%- endcall %}
.end
