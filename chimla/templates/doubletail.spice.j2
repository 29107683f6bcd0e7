* chimla_doubletail: double-tail latch MLSA (lead paper Fig. 1). Pre-amp tail M3 hard-switched by CLK;
* DIN/DIP discharge fully each decision (2·Cp·VDD² per decision).
{% include "latch.spice.j2" %}
.subckt chimla_doubletail CLK INP INN OUTP OUTN VDD VSS
XM3 TAIL CLK VSS VSS {{ nfet }} {{ mos(d.M3) }}
{% with dn="DIN", dp="DIP", tail="TAIL" %}{% include "input_pair.spice.j2" %}{% endwith %}
{# Latch tail: a weak clocked PMOS MT2 plus two PMOS gated by the Di nodes (M6/M7 in parallel into SP).
   MT2 alone lifts SP to ~1.2 V early, so the outputs start integrating the M10/M11 imbalance while Di fall
   (speed, and the pre-amp gain in front of the latch's mismatch); being weak it keeps the crowbar through
   M10/M11 small. M6/M7 take SP to VDD as the first Di falls, so the latch PMOS regenerate at full overdrive
   (their mismatch stays small at ss/125/1.62) and the SP edge comes late in the decision.
   MDP: late kick compensator on that edge. The pair's triode charge is drawn as its drains reach ground, which
   is when M6/M7 lift SP above INP + |Vthp|; the PMOS dummies' channels then form and return that charge. #}
XM4 DIN CLK VDD VDD {{ pfet }} {{ mos(d.M4) }}
XM5 DIP CLK VDD VDD {{ pfet }} {{ mos(d.M4) }}
XMCKP CLKB CLK VDD VDD {{ pfet }} {{ mos(d.MCKP) }}
XMCKN CLKB CLK VSS VSS {{ nfet }} {{ mos(d.MCKN) }}
XMT2 SP CLKB VDD VDD {{ pfet }} {{ mos(d.MT2) }}
XM6 SP DIN VDD VDD {{ pfet }} {{ mos(d.M6) }}
XM7 SP DIP VDD VDD {{ pfet }} {{ mos(d.M6) }}
XMDP1 SP INP SP VDD {{ pfet }} {{ mos(d.MDP) }}
XMDP2 SP INN SP VDD {{ pfet }} {{ mos(d.MDP) }}
XLATCH OUTP OUTN SP VSS VSS VDD VSS chimla_latch
XM10 OUTP DIN VSS VSS {{ nfet }} {{ mos(d.M10) }}
XM11 OUTN DIP VSS VSS {{ nfet }} {{ mos(d.M10) }}
.ends chimla_doubletail
