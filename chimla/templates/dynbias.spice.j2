* chimla_dynbias: dynamic-bias double-tail MLSA (lead paper Fig. 2). The pre-amp tail charges CTAIL (MIM)
* through M3A; M3B empties it during reset. The pair quenches at VS = min(Vinp-Vth1, Vinn-Vth2), then max.
{% include "latch.spice.j2" %}
.subckt chimla_dynbias CLK INP INN OUTP OUTN VDD VSS
XM3A TAIL CLK VCAP VSS {{ nfet }} {{ mos(d.M3A) }}
XM3B VCAP CLKB VSS VSS {{ nfet }} {{ mos(d.M3B) }}
XCTAIL VCAP VSS {{ mim }} W={{ d.CTAIL.w }} L={{ d.CTAIL.l }}
{% with dn="DIN", dp="DIP", tail="TAIL" %}{% include "input_pair.spice.j2" %}{% endwith %}
{% include "second_stage.spice.j2" %}
.ends chimla_dynbias
