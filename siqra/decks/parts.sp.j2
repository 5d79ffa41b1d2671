* ---------------------------------------------------------------------------
* parts.sp.j2: strike source and verdict rule that decks share
* ---------------------------------------------------------------------------

{#- Double-exponential current through a 0 V sense source; i(vsense) is
    positive in both directions. The idle PWL source forces time points. -#}
{% macro strike_source(strike, probe, t_strike, tau_r, tau_f, forced) -%}
* strike through a 0 V sense source
{% if strike == "nmos" -%}
Vsense {{ probe }} strike 0
Istrike strike 0 EXP(0 0 {{ t_strike }} {{ tau_r }} {{ t_strike }} {{ tau_f }})
{% else -%}
Vsense strike {{ probe }} 0
Istrike vpwr strike EXP(0 0 {{ t_strike }} {{ tau_r }} {{ t_strike }} {{ tau_f }})
{% endif %}
* idle source whose corners force time points around the strike
Vforce force 0 PWL({{ forced }})
Rforce force 0 1k
{%- endmacro %}

{#- Verdict of the transient just run, into the vector result: 1 upset,
    0 held, -1 not settled. Needs vdd, vhalf, margin, settle, stop, start1
    and start2 in the const plot. -#}
{% macro judge(probe, partner_probe) -%}
* last crossings and end values
    let c1 = -1
    meas tran c1 when v({{ probe }})=$&vhalf cross=LAST
    let c2 = -1
    meas tran c2 when v({{ partner_probe }})=$&vhalf cross=LAST
    let e1 = v({{ probe }})[length(time) - 1]
    let e2 = v({{ partner_probe }})[length(time) - 1]

    * verdict rule
    let quiet  = (c1 le stop - settle) and (c2 le stop - settle)
    let railed = ((abs(e1) le margin) or (abs(e1 - vdd) le margin)) and ((abs(e2) le margin) or (abs(e2 - vdd) le margin))
    let flip1  = (e1 gt vhalf) ne start1
    let flip2  = (e2 gt vhalf) ne start2
    let done   = quiet and railed and (flip1 eq flip2)
    let result = done * flip1 + (1 - done) * (-1)
{%- endmacro %}


{#- Extreme voltage of the struck node over the run, into the vector vext:
    the least for an NMOS-drain strike, the greatest for a PMOS-drain one. -#}
{% macro extreme(strike, probe) -%}
* extreme of the struck node
{% if strike == "nmos" %}    let vext = vecmin(v({{ probe }}))
{% else %}    let vext = vecmax(v({{ probe }}))
{% endif -%}
{%- endmacro %}


{#- Bisection of the strike's charge in log space, as the deck's .control
    block. Reads the deck's own values (imported with context); a call
    block adds lines after each transient has been checked for its stop. -#}
{% macro bisection() -%}
.control
set noaskquit
set numdgt = 12

* limits
let vdd     = {{ vdd }}
let vhalf   = vdd / 2
let margin  = {{ rail_share }} * vdd
let settle  = {{ settle }}
let window  = {{ window }}
let spread  = {{ tau_f }} - {{ tau_r }}
let start1  = {{ state }}
let start2  = 1 - start1
let q_low   = {{ q_low }}
let q_high  = {{ q_high }}
{{ bisection_steps(caller=caller if caller is defined else none) }}
.endc
{%- endmacro %}


{#- The steps of the bisection, from its bracket to its printed ends. The
    source lines set the strike for the vector charge, and the first stop
    is an expression of the const plot; the defaults are those of the
    double-exponential source, as are the counts. Needs the limits of
    bisection(). -#}
{% macro bisection_steps(source=none, first_stop="window", halving_count=halvings, doubling_count=doublings,
                         caller=none) -%}
let lo      = q_low
let hi      = q_high
let halving = {{ halving_count }}
let upsets  = 0
let k       = 0

* Step 0 checks the lower end. The upper end is simulated only when no
* halving upset: a charge far above Qcrit can stop the transient on a
* node of little capacitance, and an upsetting halving already closes
* the bracket.
while k le halving + 1
  if k eq 0
    let charge = q_low
  else
    if k le halving
      let charge = sqrt(lo * hi)
    else
      let charge = q_high
    end
  end
{{ settled_run(source, first_stop, doubling_count, "step", caller) }}
  if k eq 0
    if verdict eq 1
      echo siqra: error upset at the lower bracket end
      quit
    end
  end
  if k gt halving
    if verdict eq 0
      echo siqra: error no upset at the upper bracket end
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
end

let bracket_low  = lo
let bracket_high = hi
echo siqra: bracket
print bracket_low bracket_high
echo siqra: done
{%- endmacro %}


{#- One charge run until the verdict rule settles, the stop doubled each
    time it does not: sets the strike for the vector charge from the source
    lines (the double-exponential source when none), prints one run line a
    transient, tagged with tag, and leaves verdict in the const plot. -#}
{% macro settled_run(source, first_stop, doubling_count, tag, caller=none) -%}
{% if source is none %}  let amp     = charge / spread
{% else %}{{ source[0] }}
{% endif %}  let stop    = {{ first_stop }}
  let tries   = 0
  let verdict = -1

  while tries le {{ doubling_count }}
{% if source is none %}    alter @istrike[exp] = [ 0 $&amp {{ t_strike }} {{ tau_r }} {{ t_strike }} {{ tau_f }} ]
{% else %}{{ source[1] }}
{% endif %}    tran {{ t_step }} $&stop
    rusage trantime

    * transient reached its stop
    let tend = time[length(time) - 1]
    if tend lt stop * 0.999999
      echo siqra: error transient stopped at $&tend s of $&stop s at {{ tag }} $&k charge $&charge C
      quit
    end
{%- if caller is not none %}
{{ caller() }}
{%- endif %}

    * delivered charge
    let qdel = 0
    meas tran qdel integ i(vsense) from=0 to=$&stop
{{ judge(probe, partner_probe) }}
{{ extreme(strike, probe) }}
    echo siqra: run {{ tag }} $&k charge $&charge delivered $&qdel stop $&stop last $&c1 $&c2 end $&e1 $&e2 extreme $&vext verdict $&result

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
    echo siqra: error unsettled at {{ tag }} $&k
    quit
  end
{%- endmacro %}

{#- The ladder, then the bisection, of a charge whose verdict need not be
    monotonic. From q_low the charge climbs rung by rung, a factor of
    exp(rung) each, to q_high; the rungs above the first upset run too, so
    that a hold there is seen. The halvings then run between the last held
    rung below the first upset and that upset, whose two verdicts are
    already simulated. Needs the limits of bisection(). -#}
{% macro ladder_steps(source, first_stop, rung_count, halving_count, doubling_count) -%}
let rung       = ln(q_high / q_low) / {{ rung_count }}
let lo         = q_low
let hi         = q_high
let first_up   = -1
let held_above = 0
let k          = 0

* rungs from the lower to the upper end
while k le {{ rung_count }}
  let charge = q_low * exp(k * rung)
  if k eq {{ rung_count }}
    let charge = q_high
  end
{{ settled_run(source, first_stop, doubling_count, "rung") }}
  if first_up lt 0
    if verdict eq 1
      if k eq 0
        echo siqra: error upset at the lower bracket end
        quit
      end
      let first_up = k
      let hi       = charge
    else
      let lo = charge
    end
  else
    if verdict eq 0
      if held_above eq 0
        let held_above = charge
      end
    end
  end
  let k = k + 1
end
if first_up lt 0
  echo siqra: error no upset on the ladder
  quit
end
echo siqra: ladder first $&first_up held above $&held_above

* halvings between the last held rung and the first upset
let k = 1
while k le {{ halving_count }}
  let charge = sqrt(lo * hi)
{{ settled_run(source, first_stop, doubling_count, "step") }}
  if verdict eq 1
    let hi = charge
  else
    let lo = charge
  end
  let k = k + 1
end

let bracket_low  = lo
let bracket_high = hi
echo siqra: bracket
print bracket_low bracket_high
echo siqra: done
{%- endmacro %}



{#- Switched-capacitor injector of the switched-capacitor paper (section
    II): preset switch, C_SN behind a 0 V sense source, a chain of four
    inverters that shapes the edge pair on "in", the injection switch from
    C_SN to the node and its half-dummy on the inverted pulse. Reads the
    deck's values (imported with context); "node" is the struck net. At
    rest the chain's input stays idle, so the switch stays off. -#}
{% macro injector(node, rest=false) -%}
{% if vcch %}* high supply of PMOS injection
VCCH vcch 0 {{ vcch }}

{% endif -%}
* preset switch: C_SN starts at {{ preset_level }} V and is left floating
Vpreset preset 0 PWL(0 {{ preset_on }} {{ t_preset }} {{ preset_on }} {{ t_preset_off }} {{ preset_off }})
XP_N1 sn preset {{ preset_rail }} {{ preset_body }} {{ preset_device }} w={{ preset_w }} l={{ preset_l }}

* C_SN, ideal and linear, behind a 0 V sense source
Vsn sn csn 0
Csn csn 0 {{ csn }}

* pulse chain on its own supply
Vchain chain 0 {{ chain_supply }}
{% if rest %}Vin in 0 {{ idle }}
{% else %}Vin in 0 PULSE({{ idle }} {{ active }} {{ t_pulse }} {{ t_edge }} {{ t_edge }} {{ pw_first }} 1)
{% endif %}{% for stage_in, stage_out in [("in", "s1"), ("s1", "s2"), ("s2", "gb"), ("gb", "g")] -%}
X{{ stage_out }}_p {{ stage_out }} {{ stage_in }} chain chain {{ chain_pfet }} w={{ chain_pw }} l={{ chain_l }}
X{{ stage_out }}_n {{ stage_out }} {{ stage_in }} 0 0 {{ chain_nfet }} w={{ chain_nw }} l={{ chain_l }}
{% endfor %}
* injection switch and its half-dummy
Xswitch {{ node }} g sn {{ switch_body }} {{ switch_device }} w={{ switch_w }} l={{ switch_l }} {{ switch_diffusion }}
Xdummy {{ node }} gb {{ node }} {{ switch_body }} {{ switch_device }} w={{ dummy_w }} l={{ switch_l }} {{ dummy_diffusion }}
{%- endmacro %}


{#- One injection at the width in vector w, with the stop doubled until the
    verdict rule settles. Widths are whole femtoseconds (w_fs), the time
    resolution of ngspice's source breakpoints, and stay under a nanosecond
    where $& writes them exactly. Leaves verdict, charge and on_time in the
    const plot and prints one run line; needs inject_limits(). A call block
    runs in the transient's own plot after each run line. -#}
{% macro inject_once(tag) -%}
  let w       = w_fs * 1e-15
  let pw      = w - t_edge
  let stop    = t_pulse + w + window
  let tries   = 0
  let verdict = -1

  while tries le {{ doublings }}
    alter @vin[pulse] = [ {{ idle }} {{ active }} {{ t_pulse }} {{ t_edge }} {{ t_edge }} $&pw 1 ]
    tran {{ t_step }} $&stop
    rusage trantime

    * transient reached its stop; $& writes six digits
    let tend = time[length(time) - 1]
    if tend lt stop * 0.9999
      echo siqra: error transient stopped at $&tend s of $&stop s at width $&w s
      quit
    end

    * gate crossings and the on-time
    let t_first = -1
    meas tran t_first when v(g)=$&gate_half cross=1
    let t_second = -1
    meas tran t_second when v(g)=$&gate_half cross=2
    let t_last = -1
    meas tran t_last when v(g)=$&gate_half cross=LAST
    if t_first lt 0
      echo siqra: error the gate of the switch never crossed at width $&w s
      quit
    end
    if t_second ne t_last
      echo siqra: error the gate of the switch crossed other than twice at width $&w s
      quit
    end
    let on_time = t_last - t_first

    * C_SN voltage before and after the injection
    let t_initial = t_first - lead
    let t_final   = t_last + lead
    let v_initial = 0
    meas tran v_initial find v(sn) at=$&t_initial
    let v_final = 0
    meas tran v_final find v(sn) at=$&t_final
{% if strike == "nmos" %}    let v_step = v_final - v_initial
{% else %}    let v_step = v_initial - v_final
{% endif %}    let charge = c_sn * v_step

{{ judge(probe, partner_probe) }}
{{ extreme(strike, probe) }}
    echo siqra: run {{ tag }} $&k width $&w on $&on_time first $&t_first last $&t_last initial $&t_initial $&v_initial final $&t_final $&v_final step $&v_step charge $&charge stop $&stop extreme $&vext verdict $&result
{%- if caller is defined %}
{{ caller() }}
{%- endif %}

    set result_text = "$&result"
    set on_text     = "$&on_time"
    set charge_text = "$&charge"
    set plot_name   = $curplot
    setplot const
    destroy $plot_name
    let verdict = $result_text
    let on_time = $on_text
    let charge  = $charge_text
    if verdict ge 0
      break
    end
    let window = window * 2
    let stop   = t_pulse + w + window
    let tries  = tries + 1
  end
  let window = {{ window }}
  if verdict lt 0
    echo siqra: error unsettled at width $&w s
    quit
  end
{%- endmacro %}


{#- First departure of C_SN's charge from rest, in the transient's plot:
    i_first is the point before the first after t_rest at which the charge
    through Vsn since t_rest passes depart times its charge from t_rest to
    t_keep_to; q_running is that charge from the run's start. -#}
{% macro departure() -%}
      let q_running = integ(i(vsn))
      let q_rest    = 0
      meas tran q_rest find q_running at=$&t_rest
      let q_keep_to = 0
      meas tran q_keep_to find q_running at=$&t_keep_to

      * The point currents of C_SN ring at rest, so the departure is taken
      * on the charge moved since rest, whose ring is far smaller.
      let moved = abs(q_running - q_rest)
      let over  = (time gt t_rest) * (moved gt depart * abs(q_keep_to - q_rest))
      if vecmax(over) eq 0
        echo siqra: error the charge of C_SN never departed from rest
        quit
      end
      let i_first = length(time) - vecmax(over * (length(time) - vector(length(time)))) - 1
{%- endmacro %}


{#- Limits that inject_once reads, as the deck's const vectors. -#}
{% macro inject_limits() -%}
let vdd       = {{ vdd }}
let vhalf     = vdd / 2
let margin    = {{ rail_share }} * vdd
let settle    = {{ settle }}
let window    = {{ window }}
let start1    = {{ state }}
let start2    = 1 - start1
let c_sn      = {{ csn }}
let gate_half = {{ gate_half }}
let t_pulse   = {{ t_pulse }}
let t_edge    = {{ t_edge }}
let lead      = {{ lead }}
let w_pass_fs = {{ w_pass_fs }}
{%- endmacro %}
