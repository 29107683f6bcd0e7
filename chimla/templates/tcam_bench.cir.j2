* Chimla TCAM bench: {{ title }}
* Bench-only ideal elements, all outside the array: the VDD/VSS supplies,{% if not vref_gen %} VREF (a bench pin
* replacing the array's generator, for exploring the SA's VREF window),{% endif %} the control and data sources
* that stand for the logic driving the array, and the {{ c_load }} F loads on each SA output (the next stage's
* input).{% if vref_gen %} VREF comes from the array's own generator; the pin only observes it.{% endif %}

.lib "{{ lib }}" {{ corner }}
.temp {{ temp }}
{{ array }}
XARR {{ pins | join(" ") }} {{ cell }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
{% if not vref_gen %}
VVREF VREF 0 {{ vref }}
{% endif %}
VCLK CLK 0 PULSE(0 {{ vdd }} {{ t_clk }} {{ t_edge }} {{ t_edge }} {{ t_high }} {{ period }})
{% for name, pwl in sources %}
V{{ name }} {{ name }} 0 PWL({{ pwl }})
{% endfor %}
{% for r in range(rows) %}
CLM{{ r }} MATCH{{ r }} 0 {{ c_load }}
CLN{{ r }} MISS{{ r }} 0 {{ c_load }}
{% endfor %}
* KLU: same waveforms within 0.5 mV as the default solver, ~25 % less time on this ~1300-device deck
.options klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {{ t_step }} {{ t_stop }} 0 {{ t_max }}
wrdata tcam.txt {{ probes | join(" ") }}
quit
.endc
.end
