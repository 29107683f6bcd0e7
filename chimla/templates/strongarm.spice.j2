* chimla_strongarm: StrongARM latch MLSA. Reset (CLK low): OUTP, OUTN, XP, XN precharged to VDD.
* INP > INN -> XN falls first -> OUTN pulled low -> OUTP high.
{% include "latch.spice.j2" %}
.subckt chimla_strongarm CLK INP INN OUTP OUTN VDD VSS
XM3 TAIL CLK VSS VSS {{ nfet }} {{ mos(d.M3) }}
{% with dn="XN", dp="XP", tail="TAIL" %}{% include "input_pair.spice.j2" %}{% endwith %}
XLATCH OUTP OUTN VDD XP XN VDD VSS chimla_latch
XMR1 OUTP CLK VDD VDD {{ pfet }} {{ mos(d.MR) }}
XMR2 OUTN CLK VDD VDD {{ pfet }} {{ mos(d.MR) }}
XMR3 XP CLK VDD VDD {{ pfet }} {{ mos(d.MR) }}
XMR4 XN CLK VDD VDD {{ pfet }} {{ mos(d.MR) }}
.ends chimla_strongarm
