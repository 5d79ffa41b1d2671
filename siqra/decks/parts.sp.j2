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
let lo      = q_low
let hi      = q_high
let halving = {{ halvings }}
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
  let amp     = charge / spread
  let stop    = window
  let tries   = 0
  let verdict = -1

  while tries le {{ doublings }}
    alter @istrike[exp] = [ 0 $&amp {{ t_strike }} {{ tau_r }} {{ t_strike }} {{ tau_f }} ]
    tran {{ t_step }} $&stop
    rusage trantime

    * transient reached its stop
    let tend = time[length(time) - 1]
    if tend lt stop * 0.999999
      echo siqra: error transient stopped at $&tend s of $&stop s at step $&k charge $&charge C
      quit
    end
{%- if caller is defined %}
{{ caller() }}
{%- endif %}

    * delivered charge
    let qdel = 0
    meas tran qdel integ i(vsense) from=0 to=$&stop
{{ judge(probe, partner_probe) }}
{{ extreme(strike, probe) }}
    echo siqra: run step $&k charge $&charge delivered $&qdel stop $&stop last $&c1 $&c2 end $&e1 $&e2 extreme $&vext verdict $&result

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
    echo siqra: error unsettled at step $&k
    quit
  end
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
.endc
{%- endmacro %}
