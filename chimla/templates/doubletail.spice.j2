* chimla_doubletail: double-tail latch MLSA (lead paper Fig. 1). Pre-amp tail M3 hard-switched by CLK, reset to VDD;
* DIN/DIP discharge fully each decision (2·Cp·VDD² per decision).
* Second stage: each latch PMOS source has its own Di-gated PMOS (M6: DIN -> SPP, OUTP side; M7: DIP -> SPN),
* and M10/M11 hold the outputs low until their Di fall; no clocked latch tail, no CLKB.
{% with split_sp=True %}{% include "latch.spice.j2" %}{% endwith %}
.subckt chimla_doubletail CLK INP INN OUTP OUTN VDD VSS
XM3 TAIL CLK VSS VSS {{ nfet }} {{ mos(d.M3) }}
* MRT sets TAIL to VDD in every reset (pair off, no static path: Di are at VDD through M4/M5), so every strobe
* starts from the same state. Without it the pair recharged TAIL in weak inversion: 0.594 V before the first strobe
* after idle, 0.289 V before every later one (tt/27/1.8), and the floating-ML trip moved +0.4 -> -6.1 mV.
XMRT TAIL CLK VDD VDD {{ pfet }} {{ mos(d.MRT) }}
* MKS holds KD low while TAIL is high: through the CLK edge (KD then rises with TAIL's fall, when the pair's source
* overlap draws its charge, not ~40 ps ahead of it) and in reset (KD defined at VSS).
{% if d.MKS is not defined %}
{% elif d.MKS.nf > 1 %}
XMKS KD TAIL VSS VSS {{ nfet }} {{ mos(d.MKS) }}
{% else %}
* two mirrored halves beside the latch (floorplan.py): TAIL reaches both from the axis
XMKS1 KD TAIL VSS VSS {{ nfet }} {{ mos(d.MKS) }}
XMKS2 KD TAIL VSS VSS {{ nfet }} {{ mos(d.MKS) }}
{% endif %}
{% with dn="DIN", dp="DIP", tail="TAIL" %}{% include "input_pair.spice.j2" %}{% endwith %}
{# The side whose Di falls first turns its PMOS on first: its latch PMOS source rises first and its output leaves
   ground while M10/M11 still hold both, so the pre-amp's Di difference becomes a current difference into the two
   outputs at full latch-PMOS overdrive. The weak clocked tail MT2 (CLK or CLKB PMOS into one common SP) that this
   replaces conducted from the CLK edge until Di fell through M10/M11's threshold: that crowbar was most of the
   energy after extraction (docs/doubletail_extracted.md).
   MDP1/MDP2: late kick compensator. The pair's triode charge is drawn as its drains reach ground, which is when
   M6/M7 lift SPP/SPN above INP + |Vthp|; the PMOS dummies' channels then form and return that charge. #}
XM4 DIN CLK VDD VDD {{ pfet }} {{ mos(d.M4) }}
XM5 DIP CLK VDD VDD {{ pfet }} {{ mos(d.M4) }}
XM6 SPP DIN VDD VDD {{ pfet }} {{ mos(d.M6) }}
XM7 SPN DIP VDD VDD {{ pfet }} {{ mos(d.M6) }}
XMDP1 SPP INP SPP VDD {{ pfet }} {{ mos(d.MDP) }}
XMDP2 SPN INN SPN VDD {{ pfet }} {{ mos(d.MDP) }}
XLATCH OUTP OUTN SPP SPN VSS VSS VDD VSS chimla_latch
XM10 OUTP DIN VSS VSS {{ nfet }} {{ mos(d.M10) }}
XM11 OUTN DIP VSS VSS {{ nfet }} {{ mos(d.M10) }}
* MSR1/MSR2 (d.MSR): hold the latch sources at VSS while TAIL is high. Dropped in round 2, fitted again in round 3
* (docs/doubletail_periodic.md): floating, the SPP of a side whose M6 never turns on (one-mismatch ML) decayed
* through the latch PMOS by 2.5 mV per strobe after 9 strobes and the margin bench never settled.
{% if d.MSR is defined %}
XMSR1 SPP TAIL VSS VSS {{ nfet }} {{ mos(d.MSR) }}
XMSR2 SPN TAIL VSS VSS {{ nfet }} {{ mos(d.MSR) }}
{% endif %}
.ends chimla_doubletail
