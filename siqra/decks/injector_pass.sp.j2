{#- ----------------------------------------------------------------------------
    injector_pass.sp.j2: least chain input width that reaches both rails
    ---------------------------------------------------------------------------- -#}
* siqra injector characterisation: {{ injection }} injection, switch {{ switch_w }} by {{ switch_l }} um, {{ vdd }} V
{{ identity -}}
{% import "parts.sp.j2" as parts with context -%}
* ---------------------------------------------------------------------------
* The pulse chain drives the injection switch with the struck node held by
* an ideal source at its stored level; the input width W is bisected for
* the least one whose output at the switch's gate reaches both rails.
* ---------------------------------------------------------------------------
{{ models -}}
.temp {{ temp_c }}

* node under test, held at its stored level
Vnode node 0 {{ node_level }}

{{ parts.injector("node") }}

.ic v(csn)={{ preset_level }}

.control
set noaskquit
set numdgt = 12

* limits
let chain_v   = {{ chain_supply }}
let reach     = {{ reach_share }} * chain_v
let idle_v    = {{ idle }}
let active_v  = {{ active }}
let gate_half = {{ gate_half }}
let t_pulse   = {{ t_pulse }}
let t_edge    = {{ t_edge }}
let tail      = {{ tail }}
let lo        = {{ w_low_fs }}
let hi        = {{ w_high_fs }}
let halving   = {{ halvings }}
let k         = 0

* Step 0 must reach and step 1 must not; the rest halve the bracket.
while k le halving + 1
  if k eq 0
    let w_fs = hi
  else
    if k eq 1
      let w_fs = lo
    else
      let w_fs = floor((lo + hi) / 2)
    end
  end
  let w    = w_fs * 1e-15
  let pw   = w - t_edge
  let stop = t_pulse + w + tail
  alter @vin[pulse] = [ {{ idle }} {{ active }} {{ t_pulse }} {{ t_edge }} {{ t_edge }} $&pw 1 ]
  tran {{ t_step }} $&stop

  * the gate leaves its idle rail, reaches the other (overshoot allowed) and returns
  let g_start = v(g)[0]
  let g_end   = v(g)[length(time) - 1]
{% if active_high %}  let g_peak  = vecmax(v(g))
  let beyond  = g_peak - (active_v - reach)
{% else %}  let g_peak  = vecmin(v(g))
  let beyond  = (active_v + reach) - g_peak
{% endif %}  let reached = (beyond ge 0) and (abs(g_start - idle_v) le reach) and (abs(g_end - idle_v) le reach)

  * on-time between the 50% crossings
  let t_first = -1
  meas tran t_first when v(g)=$&gate_half cross=1
  let t_last = -1
  meas tran t_last when v(g)=$&gate_half cross=LAST
  let on_time = t_last - t_first
  echo siqra: pass step $&k width $&w peak $&g_peak start $&g_start end $&g_end on $&on_time reached $&reached
  print w_fs

  set reached_text = "$&reached"
  set plot_name    = $curplot
  setplot const
  destroy $plot_name
  let reached = $reached_text
  if k eq 0
    if reached eq 0
      echo siqra: error the widest input does not reach the rail
      quit
    end
  end
  if k eq 1
    if reached eq 1
      echo siqra: error the narrowest input already reaches the rail
      quit
    end
  end
  if k ge 2
    if reached eq 1
      let hi = w_fs
    else
      let lo = w_fs
    end
  end
  let k = k + 1
end

let w_pass_fs = hi
print w_pass_fs
echo siqra: done
.endc
.end
