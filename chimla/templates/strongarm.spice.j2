* chimla_strongarm: StrongARM latch MLSA. Reset (CLK low): OUTP, OUTN, XP, XN precharged to VDD, TAIL to VDD.
* INP > INN -> XN falls first -> OUTN pulled low -> OUTP high.
{% include "latch.spice.j2" %}
.subckt chimla_strongarm CLK INP INN OUTP OUTN VDD VSS
XM3 TAIL CLK VSS VSS {{ nfet }} {{ mos(d.M3) }}
* MRT sets TAIL to VDD in every reset, so the pair starts each strobe from the same state (pair off, no static
* path). Without it the pair itself recharged TAIL in weak inversion, too slowly to finish in 5 ns: 0.59 V before
* the first strobe after idle, 0.28 V before every later one, and the trip point moved by 6 mV between them.
XMRT TAIL CLK VDD VDD {{ pfet }} {{ mos(d.MRT) }}
* MKS holds KD low until TAIL has fallen: MD then returns its channel charge while the pair forms its own, not
* during the CLK edge before M3 has pulled TAIL down (the early overshoot at ff/-40/1.98). TAIL is VDD in reset,
* so MKS also resets KD every cycle.
XMKS KD TAIL VSS VSS {{ nfet }} {{ mos(d.MKS) }}
{% with dn="XN", dp="XP", tail="TAIL" %}{% include "input_pair.spice.j2" %}{% endwith %}
XLATCH OUTP OUTN VDD XP XN VDD VSS chimla_latch
XMR1 OUTP CLK VDD VDD {{ pfet }} {{ mos(d.MR) }}
XMR2 OUTN CLK VDD VDD {{ pfet }} {{ mos(d.MR) }}
XMR3 XP CLK VDD VDD {{ pfet }} {{ mos(d.MR) }}
XMR4 XN CLK VDD VDD {{ pfet }} {{ mos(d.MR) }}
.ends chimla_strongarm
