* Chimla noise bench, step 1: {{ title }}
* Noiseless trip point of the plain cell (no noise sources) in the periodic regime: bisection on dVin, each try
* {{ n_warm }} strobes at the same dVin, the last one read. Bench-only ideal elements as in noise_tran.cir.j2.
.lib "{{ lib }}" {{ corner }}
.temp {{ temp }}
{{ cell }}
XDUT CLK INP INN OUTP OUTN VDD VSS chimla_{{ topology }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {{ vdd }} {{ t_eval }} {{ t_edge }} {{ t_edge }} {{ t_high }} {{ period }})
VREF INN 0 {{ vinn }}
VML MLSRC 0 {{ vinn }}
SML MLSRC INP RST 0 sw_ml
.model sw_ml sw vt=0.5 vh=0.1 ron=1m roff=1e15
VRST RST 0 PULSE(1 0 {{ t_open }} 1p 1p {{ t_float }} {{ period }})
CML INP 0 {{ c_ml }}
COP OUTP 0 {{ c_load }}
CON OUTN 0 {{ c_load }}
.control
set lo = {{ -search }}
set hi = {{ search }}
let kb = 0
while kb < {{ n_bisect }}
let mid = ($lo + $hi) / 2
let vml = {{ vinn }} + mid
alter VML dc = $&vml
tran {{ t_step }} {{ t_read + 0.05e-9 }}
meas tran vp find v(outp) at={{ t_read }}
meas tran vn find v(outn) at={{ t_read }}
if vp > vn
set hi = "$&mid"
else
set lo = "$&mid"
end
destroy all
let kb = kb + 1
end
let v0 = ($lo + $hi) / 2
echo TRIP $&v0
* the regime's pre-strobe state at the trip: the read strobe's own nodes as its CLK rises
let vml = {{ vinn }} + v0
alter VML dc = $&vml
tran {{ t_step }} {{ t_pre + 0.05e-9 }}
{% for n in states %}
meas tran pre{{ loop.index0 }} find {{ n }} at={{ t_pre }}
echo PRE {{ loop.index0 }} $&pre{{ loop.index0 }}
{% endfor %}
quit
.endc
.end
