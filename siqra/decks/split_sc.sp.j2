{#- ----------------------------------------------------------------------------
    split_sc.sp.j2: split of one switched-capacitor row
    ---------------------------------------------------------------------------- -#}
* siqra split: {{ cell }} {{ role }} ({{ net }}) at {{ state }}, {{ injection }} injection, C_SN {{ csn }}, switch {{ switch_w }} by {{ switch_l }} um, upsetting width {{ w_upset_fs }} fs, {{ vdd }} V
{{ identity -}}
{% import "parts.sp.j2" as parts with context -%}
* ---------------------------------------------------------------------------
* Split of the switched-capacitor ratio: the injector's current at the
* row's upsetting width is captured and normalised, then laddered and
* bisected as an ideal source into the node with the injector at rest
* (Q_load) and into the bare cell (Q_wave). Each is a circuit of its own in
* this process.
* ---------------------------------------------------------------------------
{%- set cell_part -%}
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
{%- endset %}
{%- set wave_source -%}
* captured waveform through a 0 V sense source
{% if strike == "nmos" -%}
Vsense {{ probe }} strike 0
Iwave strike 0 PWL(0 0 {{ t_pulse }} 0)
{%- else -%}
Vsense strike {{ probe }} 0
Iwave vpwr strike PWL(0 0 {{ t_pulse }} 0)
{%- endif %}
{%- endset %}
{%- set loaded -%}
{{ cell_part }}

{{ parts.injector(probe, rest=true) }}

{{ wave_source }}

.ic v({{ probe }})={{ node_level }} v({{ partner_probe }})={{ partner_level }} v(csn)={{ preset_level }}
.end
{%- endset %}
{%- set bare -%}
{{ cell_part }}

{{ wave_source }}

.ic v({{ probe }})={{ node_level }} v({{ partner_probe }})={{ partner_level }}
.end
{%- endset %}
{%- set wave_lines = ("  let wave_now = wave * (wave_time + wave_value * charge)",
                      "    alter @iwave[pwl] = wave_now") %}

{{ cell_part }}

{{ parts.injector(probe) }}

.ic v({{ probe }})={{ node_level }} v({{ partner_probe }})={{ partner_level }} v(csn)={{ preset_level }}

.control
set noaskquit
set numdgt = 12

* limits
{{ parts.inject_limits() }}
let q_low     = {{ q_low }}
let q_high    = {{ q_high }}
let sense     = {{ 1 if strike == "nmos" else -1 }}
let depart    = {{ depart }}
let keep_to   = {{ keep_after }}
let guard     = {{ guard }}
let most      = {{ points_max }}
let w_fs      = {{ w_upset_fs }}
let k         = 0

* ---------------------------------------------------------------------------
* Capture at the upsetting width, as the search ran it
* ---------------------------------------------------------------------------

echo siqra: section capture
{% call parts.inject_once("capture") %}
    * current kept from its first departure, into the const plot
    if result ge 0
      let t_rest    = t_first - lead
      let t_keep_to = t_last + keep_to
{{ parts.departure() }}
      let i_last      = floor(mean(time le t_keep_to) * length(time) + 0.5)
      let t_keep_from = time[i_first]
      let captured    = sense * (q_keep_to - q_running[i_first])
      if i_last ge length(time)
        echo siqra: error the kept current ends after the run
        quit
      end
      let kept_t = time[i_first, i_last]
      let kept_i = sense * i(vsn)[i_first, i_last]
      set capture_plot = $curplot
      setplot const
      let kept_t      = {$capture_plot}.kept_t
      let kept_i      = {$capture_plot}.kept_i
      let captured    = {$capture_plot}.captured
      let t_keep_from = {$capture_plot}.t_keep_from
      setplot $capture_plot
    end
{%- endcall %}
print w_fs
if verdict ne 1
  echo siqra: capture held at the upsetting width
  echo siqra: done
  quit
end

* trapezoidal integral of the kept points
let n_kept   = length(kept_t)
let kept_dt  = kept_t[1, n_kept - 1] - kept_t[0, n_kept - 2]
let kept_mid = (kept_i[1, n_kept - 1] + kept_i[0, n_kept - 2]) / 2
let kept_integral = mean(kept_dt * kept_mid) * (n_kept - 1)

* Charge that flows back into C_SN, summed over the steps whose charge
* falls. The trapezoidal rule makes C_SN's current ring from point to point,
* but each step's trapezoid is its exact change of charge, so steps are
* summed rather than points.
let kept_dq  = kept_dt * kept_mid
let returned = -mean((kept_dq lt 0) * kept_dq) * (n_kept - 1)

* Thinning keeps every stride-th point and the last; a zero corner a guard
* before and after ends the source, since PWL holds its end values.
let stride = 1
if n_kept + 2 gt most
  let stride = ceil((n_kept - 1) / (most - 4))
end
let n_thin = floor((n_kept - 1) / stride) + 1
let extra  = (n_thin - 1) * stride lt n_kept - 1
let n_wave = n_thin + extra + 2
let wave   = vector(2 * n_wave)
let wave[0] = kept_t[0] - guard
let wave[1] = 0
let thinned = 0
let t_prev  = kept_t[0] - guard
let i_prev  = 0
let j = 0
while j lt n_wave - 2
  let pick = j * stride
  if pick gt n_kept - 1
    let pick = n_kept - 1
  end
  let t_now = kept_t[pick]
  let i_now = kept_i[pick]
  let wave[2 * j + 2] = t_now
  let wave[2 * j + 3] = i_now
  let thinned = thinned + (t_now - t_prev) * (i_now + i_prev) / 2
  let t_prev = t_now
  let i_prev = i_now
  let j = j + 1
end
let wave_end = t_prev + guard
let wave[2 * n_wave - 2] = wave_end
let wave[2 * n_wave - 1] = 0
let thinned = thinned + guard * i_prev / 2

* normalised to a total of 1
let wave_index = vector(2 * n_wave)
let wave_value = wave_index - 2 * floor(wave_index / 2)
let wave_time  = 1 - wave_value
let wave       = wave * (wave_time + wave_value / thinned)
* The first stop is a whole nanosecond: $& writes six digits, and the
* bisection checks each transient's end against the stop that it asked for.
let first_stop = ceil((wave_end + window) * 1e9) * 1e-9
echo siqra: capture captured $&captured from $&t_keep_from kept $&n_kept integral $&kept_integral points $&n_wave thinned $&thinned returned $&returned end $&wave_end
echo siqra: done

* ---------------------------------------------------------------------------
* Q_load: the waveform into the node, with the injector at rest
* ---------------------------------------------------------------------------

echo siqra: section load
circbyline * siqra split: {{ cell }} {{ role }} with the injector at rest
{% for line in loaded.splitlines() if line.strip() and not line.startswith("*") -%}
circbyline {{ line }}
{% endfor -%}
{{ parts.ladder_steps(source=wave_lines, first_stop="first_stop", rung_count=rungs, halving_count=ladder_halvings,
                      doubling_count=bisect_doublings) }}

* ---------------------------------------------------------------------------
* Q_wave: the waveform into the bare cell
* ---------------------------------------------------------------------------

echo siqra: section wave
circbyline * siqra split: {{ cell }} {{ role }}, bare
{% for line in bare.splitlines() if line.strip() and not line.startswith("*") -%}
circbyline {{ line }}
{% endfor -%}
{{ parts.ladder_steps(source=wave_lines, first_stop="first_stop", rung_count=rungs, halving_count=ladder_halvings,
                      doubling_count=bisect_doublings) }}
.endc
.end
