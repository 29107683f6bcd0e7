* Chimla bench: {{ title }}
* Bench-only ideal elements: VDD, CLK, VREF and ML sources, the ML precharge switch SML (1 mOhm closed; it
* re-closes in every reset, once the CLK fall is through, and opens before each strobe, as the array's ML
* precharge does), the 50 fF match-line capacitor CML and the output loads. The cell under test holds none.
.lib "{{ lib }}" {{ corner }}
.temp {{ temp }}
{{ cell }}
XDUT CLK INP INN OUTP OUTN VDD VSS chimla_{{ topology }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {{ vdd }} {{ t_eval }} {{ t_edge }} {{ t_edge }} {{ t_high }} {{ period }})
VREF {{ vref_node | default("INN") }} 0 {{ vref }}
VML MLSRC 0 {{ vml0 | default(vref) }}
SML MLSRC INP RST 0 sw_ml
.model sw_ml sw vt=0.5 vh=0.1 ron=1m roff=1e15
VRST RST 0 PULSE(1 0 {{ t_open }} 1p 1p {{ t_eval + period / 2 + t_edge - t_open }} {{ period }})
CML INP 0 {{ c_ml }}
COP OUTP 0 {{ c_load }}
CON OUTN 0 {{ c_load }}
{{ extra }}
{% block control %}{% endblock %}
.end
