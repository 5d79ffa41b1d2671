{#- ----------------------------------------------------------------------------
    inject_size.sp.j2: least upsetting on-time of one injector size
    ---------------------------------------------------------------------------- -#}
* siqra injector sizing: {{ cell }} {{ role }} ({{ net }}) at {{ state }}, {{ injection }} injection, C_SN {{ csn }}, switch {{ switch_w }} by {{ switch_l }} um, {{ vdd }} V
{{ identity -}}
{% import "parts.sp.j2" as parts with context -%}
* ---------------------------------------------------------------------------
* The input width is run at W_pass and at the widest width. An upset at
* W_pass or a hold at the widest width ends the search; otherwise the
* least upsetting width is bisected between them.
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

{{ parts.injector(probe) }}

.ic v({{ probe }})={{ node_level }} v({{ partner_probe }})={{ partner_level }} v(csn)={{ preset_level }}

.control
set noaskquit
set numdgt = 12

* limits
{{ parts.inject_limits() }}
let lo      = w_pass_fs
let hi      = {{ w_high_fs }}
let halving = {{ halvings }}
let k       = 0

while k le halving + 1
  if k eq 0
    let w_fs = w_pass_fs
  else
    if k eq 1
      let w_fs = {{ w_high_fs }}
    else
      let w_fs = floor((lo + hi) / 2)
    end
  end
{{ parts.inject_once("size") }}
  print w_fs

  * an upset at W_pass or a hold at the widest width ends the search
  if k eq 0
    if verdict eq 1
      echo siqra: upset at W_pass
      break
    end
  end
  if k eq 1
    if verdict eq 0
      echo siqra: held at the widest width
      break
    end
  end
  if k ge 2
    if verdict eq 1
      let hi = w_fs
    else
      let lo = w_fs
    end
  end
  let k = k + 1
end

print lo hi
echo siqra: done
.endc
.end
