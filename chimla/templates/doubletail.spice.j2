* chimla_doubletail: double-tail latch MLSA (lead paper Fig. 1). Pre-amp tail M3 hard-switched by CLK;
* DIN/DIP discharge fully each decision (2·Cp·VDD² per decision).
{% include "latch.spice.j2" %}
.subckt chimla_doubletail CLK INP INN OUTP OUTN VDD VSS
XM3 TAIL CLK VSS VSS {{ nfet }} {{ mos(d.M3) }}
{% with dn="DIN", dp="DIP", tail="TAIL" %}{% include "input_pair.spice.j2" %}{% endwith %}
{% include "second_stage.spice.j2" %}
.ends chimla_doubletail
