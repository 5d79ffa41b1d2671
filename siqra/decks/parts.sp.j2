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
