* chimla_dynbias: dynamic-bias double-tail MLSA (lead paper Fig. 2). The pre-amp tail charges CTAIL (MIM)
* through M3A; M3B empties it during reset. The pair quenches at VS = min(Vinp-Vth1, Vinn-Vth2), then max.
* Second stage: the pre-amp leaves DIN/DIP part-way down (VD1/VD2), so the latch is enabled by PMOS that Di turn
* on once they have fallen |Vtp| below VDD (M10/M11, each feeding one latch PMOS source), and the outputs are
* reset low by clocked NMOS (M12/M13 on CLKB, as M12/M13 of the lead paper reset its latch): nothing on the
* output holds against the latch while Di sit part-way, so no current flows once it has decided.
{% with split_sp=True %}{% include "latch.spice.j2" %}{% endwith %}
.subckt chimla_dynbias CLK INP INN OUTP OUTN VDD VSS
XM3A TAIL CLK VCAP VSS {{ nfet }} {{ mos(d.M3A) }}
XM3B VCAP CLKB VSS VSS {{ nfet }} {{ mos(d.M3B) }}
* MRT sets TAIL to VDD in every reset (pair off, no static path: Di are held at VDD by M4/M5), so every strobe
* starts from the same state. Without it TAIL floated in reset and the pair recharged it in weak inversion only:
* 0.59 V before the first strobe after idle, 0.29 V before every later one, and the trip point moved by ~6 mV.
* At the CLK edge TAIL's charge goes to VSS through M3A and M3B while CLKB is still falling (MCKN long), not onto
* CTAIL (docs/dynbias_periodic.md).
XMRT TAIL CLK VDD VDD {{ pfet }} {{ mos(d.MRT) }}
XCTAIL VCAP VSS {{ mim }} W={{ d.CTAIL.w }} L={{ d.CTAIL.l }}
XMCKP CLKB CLK VDD VDD {{ pfet }} {{ mos(d.MCKP) }}
XMCKN CLKB CLK VSS VSS {{ nfet }} {{ mos(d.MCKN) }}
{% with dn="DIN", dp="DIP", tail="TAIL" %}{% include "input_pair.spice.j2" %}{% endwith %}
XM4 DIN CLK VDD VDD {{ pfet }} {{ mos(d.M4) }}
XM5 DIP CLK VDD VDD {{ pfet }} {{ mos(d.M4) }}
XM10 SPP DIN VDD VDD {{ pfet }} {{ mos(d.M10) }}
XM11 SPN DIP VDD VDD {{ pfet }} {{ mos(d.M10) }}
XLATCH OUTP OUTN SPP SPN VSS VSS VDD VSS chimla_latch
* MEQ1/MEQ2 (in series, on CLKB) equalize the latch PMOS sources SPP/SPN in every reset. Without them the losing
* side's SP, left part-way by the last decision, decayed through the latch PMOS in weak inversion only and still
* moved 6-10 mV a strobe after 9 strobes (extracted, tt, +100 mV); a reset to VSS instead upset the extracted trip.
* Two mirrored devices meeting on the axis (SPX) so that the layout stays symmetric.
{% if d.MEQ is defined %}XMEQ1 SPP CLKB SPX VSS {{ nfet }} {{ mos(d.MEQ) }}
XMEQ2 SPN CLKB SPX VSS {{ nfet }} {{ mos(d.MEQ) }}
{% endif %}XM12 OUTP CLKB VSS VSS {{ nfet }} {{ mos(d.M12) }}
XM13 OUTN CLKB VSS VSS {{ nfet }} {{ mos(d.M12) }}
.ends chimla_dynbias
