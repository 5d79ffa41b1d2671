{#- ----------------------------------------------------------------------------
    set_pulse.sp.j2: SET pulse width or threshold of one gate output
    ---------------------------------------------------------------------------- -#}
* siqra SET {{ mode }}: {{ cell }} output {{ output }} at {{ level }}, {{ strike }} drain strike, {{ vector }}, {{ vdd }} V, {{ source }} source
{{ identity -}}
* ---------------------------------------------------------------------------
* Charge Q_dep at the gate's output, which drives one {{ load_cell }} and
* {{ wire_ff }} fF. The bias-dependent source collects a reservoir at
* (Q_r / tau_c) tanh(V_j / V_k); the double-exponential source is eq. (1).
* ---------------------------------------------------------------------------
{{ models -}}
.temp {{ temp_c }}

{% for text in subckts -%}
{{ text }}
{% endfor %}
* supply, held inputs, gate, load gate and wire
VPWR vpwr 0 {{ vdd }}
{% for pin, level in inputs -%}
V{{ pin }} {{ pin | lower }} 0 {{ level }}
{% endfor -%}
XDUT {{ ports }} {{ cell }}
XLOAD {{ load_ports }} {{ load_cell }}
Cwire {{ node }} 0 {{ wire_ff }}f

* deposited charge in fC, set by each run
Vqdep qdep 0 {{ q_first_fc }}

* strike through a 0 V sense source; i(vsense) is positive in both directions
{% if strike == "nmos" -%}
Vsense {{ node }} strike 0
{% else -%}
Vsense strike {{ node }} 0
{% endif -%}
{% if source == "reservoir" -%}
* Reservoir Q_r = Q_dep (1 - exp(-t / tau_r)) - Q_c from the strike time, held
* at 0 or above; the 1 F capacitor integrates the collected current, so its
* voltage is Q_c in fC. V_j is the struck drain's reverse bias, 0 when negative.
Bqr qr 0 V = (time > {{ t_strike }}) ? (v(qdep) * (1 - exp(-(time - {{ t_strike }}) / {{ tau_r }})) - v(qc)) : 0
Bcol 0 qc I = max(v(qr), 0) * tanh(max({{ junction }}, 0) / {{ v_k }}) / {{ tau_c }}
Cqc qc 0 1
{% if strike == "nmos" -%}
Bstrike strike 0 I = 1e-15 * max(v(qr), 0) * tanh(max({{ junction }}, 0) / {{ v_k }}) / {{ tau_c }}
{% else -%}
Bstrike vpwr strike I = 1e-15 * max(v(qr), 0) * tanh(max({{ junction }}, 0) / {{ v_k }}) / {{ tau_c }}
{% endif -%}
{% else -%}
* double-exponential current of eq. (1), Q_dep / (tau_f - tau_r) at its peak
{% if strike == "nmos" -%}
Bstrike strike 0 I = (time > {{ t_strike }}) ? (1e-15 * v(qdep) / ({{ tau_f }} - {{ tau_r }}) * (exp(-(time - {{ t_strike }}) / {{ tau_f }}) - exp(-(time - {{ t_strike }}) / {{ tau_r }}))) : 0
{% else -%}
Bstrike vpwr strike I = (time > {{ t_strike }}) ? (1e-15 * v(qdep) / ({{ tau_f }} - {{ tau_r }}) * (exp(-(time - {{ t_strike }}) / {{ tau_f }}) - exp(-(time - {{ t_strike }}) / {{ tau_r }}))) : 0
{% endif -%}
{% endif %}
* idle source whose corners force time points around the strike
Vforce force 0 PWL({{ forced }})
Rforce force 0 1k

.control
set noaskquit
set numdgt = 12

* limits
let vdd     = {{ vdd }}
let vhalf   = vdd / 2
let margin  = {{ rail_share }} * vdd
let settle  = {{ settle }}
let level   = {{ level }}
let q_low   = {{ q_low_fc }}
let q_high  = {{ q_high_fc }}
let halving = {{ halvings }}
let lo      = q_low
let hi      = q_high
let upsets  = 0
let k       = 0

* A width deck runs its one charge; a threshold deck bisects Q_dep in log
* space, 0.05 fC first, the upper end only when no halving crossed.
while k le {{ last_step }}
{% if mode == "width" %}  let charge = {{ q_first_fc }}
{% else %}  if k eq 0
    let charge = q_low
  else
    if k le halving
      let charge = sqrt(lo * hi)
    else
      let charge = q_high
    end
  end
{% endif %}  alter vqdep dc = $&charge
  let stop    = {{ first_stop }}
  let tries   = 0
  let verdict = -1

  while tries le {{ doublings }}
    tran {{ t_step }} $&stop
    rusage trantime

    * transient reached its stop
    let tend = time[length(time) - 1]
    if tend lt stop * 0.999999
      echo siqra: error transient stopped at $&tend s of $&stop s at step $&k charge $&charge fC
      quit
    end

    * collected and delivered charge, in fC
    let qcol = {% if source == "reservoir" %}v(qc)[length(time) - 1]{% else %}0{% endif %}

    let qdel = 0
    meas tran qdel integ i(vsense) from=0 to=$&stop
    let qdel = qdel * 1e15

    * crossings of VDD/2 and the output's place 1 ns before the end
    let first = -1
    let last  = -1
    meas tran first when v({{ node }})=$&vhalf cross=1
    meas tran last when v({{ node }})=$&vhalf cross=LAST
    let above = v({{ node }}) gt vhalf
    let flips = abs(above[1, length(time) - 1] - above[0, length(time) - 2])
    let count = floor(mean(flips) * length(flips) + 0.5)
    let back  = 0
    let tback = stop - settle
    meas tran back find v({{ node }}) at=$&tback
    let tail  = v({{ node }})[length(time) - 1]
    let extreme = {% if level == 1 %}vecmin(v({{ node }})){% else %}vecmax(v({{ node }})){% endif %}

    let railed = (abs(back - level * vdd) le margin) and (abs(tail - level * vdd) le margin)
    let quiet  = (count eq 0) or (last le stop - settle)
    let done   = railed and quiet and (count eq 2 * floor(count / 2))
    let result = done * (count gt 0) + (1 - done) * (-1)
{%- if mode == "threshold" %}
    let result = (count gt 0) + (count eq 0) * result
{%- endif %}

    echo siqra: run step $&k charge $&charge collected $&qcol delivered $&qdel stop $&stop crossings $&count first $&first last $&last back $&back end $&tail extreme $&extreme verdict $&result

    set result_text = "$&result"
    set plot_name   = $curplot
    setplot const
    destroy $plot_name
    let verdict = $result_text
    if verdict ge 0
      break
    end
    let stop  = stop * 2
    let tries = tries + 1
  end

  if verdict lt 0
    echo siqra: error unsettled at step $&k charge $&charge fC
    quit
  end
{%- if mode == "threshold" %}
  if k eq 0
    if verdict eq 1
      echo siqra: error crossed at the lower bracket end
      quit
    end
  end
  if k gt halving
    if verdict eq 0
      echo siqra: error no crossing at the upper bracket end
      quit
    end
  end
  if k ge 1
    if k le halving
      if verdict eq 1
        let hi     = charge
        let upsets = upsets + 1
      else
        let lo = charge
      end
    end
  end
  let k = k + 1
  if k gt halving
    if upsets gt 0
      break
    end
  end
{%- else %}
  let k = k + 1
{%- endif %}
end
{%- if mode == "threshold" %}

let bracket_low  = lo
let bracket_high = hi
echo siqra: bracket
print bracket_low bracket_high
{%- endif %}
echo siqra: done
.endc
.end
