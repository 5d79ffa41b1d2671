{#- ----------------------------------------------------------------------------
    verdict_probe.sp.j2: verdict rule on two ideal nodes
    ---------------------------------------------------------------------------- -#}
* verdict rule probe: two ideal nodes crossing VDD/2 at chosen times
{% import "parts.sp.j2" as parts -%}
* ---------------------------------------------------------------------------
* Written for the verdict rule test. Each node is a PWL source whose corners
* are given by the test, so its last crossing and end value are known.
* ---------------------------------------------------------------------------
V1 n1 0 PWL({{ first }})
V2 n2 0 PWL({{ second }})

.control
set noaskquit
let vdd    = {{ vdd }}
let vhalf  = vdd / 2
let margin = {{ rail_share }} * vdd
let settle = {{ settle }}
let stop   = {{ stop }}
let start1 = {{ start }}
let start2 = 1 - start1
tran 10p $&stop
{{ parts.judge("n1", "n2") }}
echo siqra: verdict $&result
.endc
.end
