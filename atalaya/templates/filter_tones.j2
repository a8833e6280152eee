{#- Parts shared by the filter's tone testbenches -#}

{% macro timing(settle_ns, window_periods, steps_per_period, longest_step) -%}
.param period={1/fclk}
.param edge={period/200}
.param settle={ceil({{ settle_ns }}e-9*fclk)*period}
.param stop={settle+{{ window_periods }}*period}
* At low clocks T/{{ steps_per_period }} would be longer than the drivers' edges, and the gain then moves
* from one window to the next by tenths of a dB, so the step is held to {{ longest_step }}.
.param step={min(period/{{ steps_per_period }}, {{ longest_step }})}
{%- endmacro %}

{% macro supplies_and_clock(phases, vdda="{vdd}", vddd="{vdd}") -%}
* supplies and enable
Vdda vdda 0 {{ vdda }}
Vddd vddd 0 {{ vddd }}
Vss vss 0 0
Ven en 0 {vdd}

* ideal 50% phases, phase k delayed by k T/8
* Phases 4 to 7 start high, as they stand at the start of every period once the filter has
* settled, so the first period does not kick the baseband nodes.
{% for k in range(phases) -%}
{% if k < phases // 2 -%}
Vph{{ k }} ph{{ k }} 0 pulse(0 {vdd} {{ '{' }}{{ k }}*period/8{{ '}' }} {edge} {edge} {period/2-edge} {period})
{% else -%}
Vph{{ k }} ph{{ k }} 0 pulse({vdd} 0 {{ '{' }}{{ k - phases // 2 }}*period/8{{ '}' }} {edge} {edge} {period/2-edge} {period})
{% endif -%}
{% endfor %}
{%- endmacro %}

{% macro source_coupling(source, coupling) -%}
Rsp sp srcp {{ source / 2 }}
Rsn sn srcn {{ source / 2 }}
Ccp srcp inp {{ coupling }}
Ccn srcn inn {{ coupling }}
{%- endmacro %}

{% macro filter_and_load(phases, vcm, load) -%}
* Start the pins at VCM rather than where the operating point leaves them with every switch
* open, so that the run settles within its budget.
.ic v(inp)={{ vcm }} v(inn)={{ vcm }}

* filter and its output load
Xdut vdda vddd vss inp inn outp outn {% for k in range(phases) %}ph{{ k }} {% endfor %}en npath300
Cloadp outp 0 {{ load }}
Cloadn outn 0 {{ load }}

* timing, as node voltages so that the control block can print them
Vfclk tfclk 0 {fclk}
Vstart tstart 0 {settle}
Vstop tstop 0 {stop}
.tran {step} {stop} 0 {step}
{%- endmacro %}

{% macro print_timing() -%}
let fclk_value = v(tfclk)[0]
let start_value = v(tstart)[0]
let stop_value = v(tstop)[0]
echo "fclk = $&fclk_value"
echo "window_start = $&start_value"
echo "window_stop = $&stop_value"
{%- endmacro %}

{% macro write_waveforms(file) -%}
let pin = v(inp) - v(inn)
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata {{ file }} pin out
{%- endmacro %}
