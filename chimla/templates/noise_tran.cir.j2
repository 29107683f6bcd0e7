* Chimla noise bench: {{ title }}
* Bench-only ideal elements: VDD, CLK, VREF and ML sources, the ML precharge switch SML (1 mOhm closed, re-closed
* in every reset so the ML is precharged again before each strobe), the 50 fF match line CML, the output loads,
* and the device-noise sources added beside each MOSFET of the bench copy of the cell (noise_sources.spice.j2).
.lib "{{ lib }}" {{ corner }}
.temp {{ temp }}
.global chimla_nz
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
VNZ chimla_nz 0 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
setseed {{ seed }}
* 1. noiseless trip point: bisection on dVin over one strobe, all noise sources off
set lo = {{ -search }}
set hi = {{ search }}
let kb = 0
while kb < {{ n_bisect }}
let mid = ($lo + $hi) / 2
let vml = {{ vinn }} + mid
alter VML dc = $&vml
tran {{ t_step }} {{ t_dec + 0.05e-9 }}
meas tran vp find v(outp) at={{ t_dec }}
meas tran vn find v(outn) at={{ t_dec }}
if vp > vn
set hi = "$&mid"
else
set lo = "$&mid"
end
destroy all
let kb = kb + 1
end
let v0 = ($lo + $hi) / 2
set v0s = "$&v0"
echo TRIP $v0s
* 2. noisy strobes: one long transient of {{ n_cycles }} cycles per dVin point
alter VNZ dc = 1
{% for dv in dvs %}
let vml = {{ vinn }} + $v0s + {{ "%.6e" % dv }}
alter VML dc = $&vml
tran {{ t_lin }} {{ t_stop }} 0 {{ t_max }}
linearize v(outp) v(outn)
wrdata pt{{ loop.index0 }}.txt v(outp) v(outn)
destroy all
{% endfor %}
quit
.endc
.end
