{#- ----------------------------------------------------------------------------
    strike_de.sp.j2: double-exponential bisection of one node
    ---------------------------------------------------------------------------- -#}
* siqra double-exponential bisection: {{ cell }} {{ role }} ({{ net }}) at {{ state }}, {{ strike }} drain strike, {{ vdd }} V
{{ identity -}}
{% import "parts.sp.j2" as parts -%}
* ---------------------------------------------------------------------------
* Current of eq. (1) of the switched-capacitor paper into one storage node,
* bisected on Q_total in log space; every step prints its verdict.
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

{{ parts.strike_source(strike, probe, t_strike, tau_r, tau_f, forced) }}

.ic v({{ probe }})={{ node_level }} v({{ partner_probe }})={{ partner_level }}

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
let steps   = {{ halvings }} + 2
let k       = 0

while k lt steps
  if k eq 0
    let charge = q_low
  else
    if k eq 1
      let charge = q_high
    else
      let charge = sqrt(lo * hi)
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
      echo siqra: error transient stopped at $&tend of $&stop
      quit
    end

    * delivered charge
    let qdel = 0
    meas tran qdel integ i(vsense) from=0 to=$&stop
{{ parts.judge(probe, partner_probe) }}
    echo siqra: run step $&k charge $&charge delivered $&qdel stop $&stop last $&c1 $&c2 end $&e1 $&e2 verdict $&result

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
  if k eq 1
    if verdict eq 0
      echo siqra: error no upset at the upper bracket end
      quit
    end
  end
  if k ge 2
    if verdict eq 1
      let hi = charge
    else
      let lo = charge
    end
  end
  let k = k + 1
end

let bracket_low  = lo
let bracket_high = hi
echo siqra: bracket
print bracket_low bracket_high
echo siqra: done
.endc
.end
