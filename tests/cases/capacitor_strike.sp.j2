{#- ----------------------------------------------------------------------------
    capacitor_strike.sp.j2: strike source into a lone capacitor
    ---------------------------------------------------------------------------- -#}
* strike into a lone ideal capacitor: the voltage step is Q/C
{% import "parts.sp.j2" as parts -%}
* ---------------------------------------------------------------------------
* Written for the delivered-charge test. The study's strike source drives an
* ideal 10 fF capacitor; a 1 Gohm leak only gives the node a DC path.
* ---------------------------------------------------------------------------
VPWR vpwr 0 {{ vdd }}
Cnode node 0 10f
Rleak node 0 1G
{{ parts.strike_source(strike, "node", t_strike, tau_r, tau_f, forced) }}
.ic v(node)={{ start }}

.control
set noaskquit
set numdgt = 12
alter @istrike[exp] = [ 0 {{ amp }} {{ t_strike }} {{ tau_r }} {{ t_strike }} {{ tau_f }} ]
tran {{ t_step }} {{ stop }} uic
let v_start = v(node)[0]
let v_end   = v(node)[length(time) - 1]
meas tran qdel integ i(vsense) from=0 to={{ stop }}
print v_start v_end qdel
.endc
.end
