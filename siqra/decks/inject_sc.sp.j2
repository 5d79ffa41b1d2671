{#- ----------------------------------------------------------------------------
    inject_sc.sp.j2: switched-capacitor Qcrit of one storage node
    ---------------------------------------------------------------------------- -#}
* siqra switched-capacitor search: {{ cell }} {{ role }} ({{ net }}) at {{ state }}, {{ injection }} injection, C_SN {{ csn }}, switch {{ switch_w }} by {{ switch_l }} um, {{ vdd }} V
{{ identity -}}
{% import "parts.sp.j2" as parts with context -%}
* ---------------------------------------------------------------------------
* Injection after the switched-capacitor paper (sections II and III): the
* input width steps up from W_pass until the node upsets, then halves until
* the held width's charge is at least {{ share }} of the upsetting one's.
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
let step_fs   = {{ step_fs }}
let steps_max = {{ steps_max }}
let halve_max = {{ halvings }}
let share     = {{ share }}
let w_fs      = w_pass_fs
let phase     = 0
let k         = 0
let h         = 0
let w_held    = -1
let q_held    = 0
let w_upset   = -1
let q_upset   = 0
let finished  = 0

while finished eq 0
{{ parts.inject_once("step") }}
  print w_fs

  * stepping: the first upset ends it, and W_pass must hold
  if phase eq 0
    if verdict eq 1
      if k eq 0
        echo siqra: error upset at the first width
        quit
      end
      let w_upset = w_fs
      let q_upset = charge
      let phase   = 1
    else
      let w_held = w_fs
      let q_held = charge
      if k ge steps_max
        echo siqra: error no upset within $&steps_max steps
        quit
      end
      let w_fs = w_fs + step_fs
    end
  else
    if verdict eq 1
      let w_upset = w_fs
      let q_upset = charge
    else
      let w_held = w_fs
      let q_held = charge
    end
    let h = h + 1
  end

  * halving until the held charge is close enough
  if phase eq 1
    if q_held ge share * q_upset
      let finished = 1
    else
      if h ge halve_max
        echo siqra: error the halvings did not close within $&halve_max
        quit
      end
      let w_fs = floor((w_held + w_upset) / 2)
      if w_fs le w_held
        echo siqra: error the bracket closed at one femtosecond before the charges did
        quit
      end
    end
  end
  let k = k + 1
end

print w_held q_held w_upset q_upset
echo siqra: done
.endc
.end
