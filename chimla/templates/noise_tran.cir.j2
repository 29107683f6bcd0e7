* Chimla noise bench: {{ title }}
* Bench-only ideal elements: VDD, CLK, VREF and ML sources, the ML precharge switch SML (1 mOhm closed, re-closed
* in every reset so the ML is precharged again before each strobe, to the next dVin of the schedule), the 50 fF
* match line CML, the output loads,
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
VML MLSRC 0 PWL({% for t, v in vml_pwl %}{{ "%.6e %.7f" % (t, v) }} {% endfor %})
SML MLSRC INP RST 0 sw_ml
.model sw_ml sw vt=0.5 vh=0.1 ron=1m roff=1e15
VRST RST 0 PULSE(1 0 {{ t_open }} 1p 1p {{ t_float }} {{ period }})
CML INP 0 {{ c_ml }}
COP OUTP 0 {{ c_load }}
CON OUTN 0 {{ c_load }}
VNZ chimla_nz 0 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
setseed {{ seed }}
* One transient; the ML precharge value steps to the next dVin of the schedule in the middle of each reset,
* so the points are interleaved strobe by strobe and every strobe sees the same periodic history.
tran {{ t_lin }} {{ t_stop }} 0 {{ t_max }}
linearize v(outp) v(outn)
wrdata strobes.txt v(outp) v(outn)
quit
.endc
.end
