* chimla_latch: the latch stage shared by all three rivals (one source, included by each rival).
* Cross-coupled inverters. SP: common PMOS source; SNP/SNN: the NMOS sources of the OUTP/OUTN sides.
* StrongARM: SP=VDD, SNP/SNN = input-pair drains. Double tail and dynamic bias: one PMOS source per side (below),
* SNP=SNN=VSS.
{% if split_sp is defined and split_sp %}
* Double tail and dynamic bias: the same pair with one PMOS source per side (SPP: OUTP side, SPN: OUTN side), each
* fed by its own Di-gated PMOS.
.subckt chimla_latch OUTP OUTN SPP SPN SNP SNN VDD VSS
XMLP1 OUTP OUTN SPP VDD {{ pfet }} {{ mos(d.MLP) }}
XMLP2 OUTN OUTP SPN VDD {{ pfet }} {{ mos(d.MLP) }}
{% else %}
.subckt chimla_latch OUTP OUTN SP SNP SNN VDD VSS
XMLP1 OUTP OUTN SP VDD {{ pfet }} {{ mos(d.MLP) }}
XMLP2 OUTN OUTP SP VDD {{ pfet }} {{ mos(d.MLP) }}
{% endif %}
XMLN1 OUTP OUTN SNP VSS {{ nfet }} {{ mos(d.MLN) }}
XMLN2 OUTN OUTP SNN VSS {{ nfet }} {{ mos(d.MLN) }}
.ends chimla_latch
