{# Input pair with its kickback compensator; the same text in all three rivals.
   When CLK rises the pair's channel forms and, as its drains fall, it draws gate charge from the floating
   match line. MD1/MD2 are dummies with gate on the inputs and source+drain on KD; KD is CLK through an
   always-on long NMOS (MKR): its channel resistance and MD's gate charge delay KD's rise, so the dummies'
   channels vanish, and hand the charge back, over the same ~200 ps in which the pair takes it. KD stops near
   VDD - Vth, well past the VREF - Vth at which the MD channels vanish. (Earlier KD was CLKB through a slow
   inverter pair: two more switched nets, most of the extracted energy; docs/doubletail_extracted.md.)
   Sizes come from the charge balance in sizing.py. #}
XMKR KD VDD CLK VSS {{ nfet }} {{ mos(d.MKR) }}
XM1 {{ dn }} INP {{ tail }} VSS {{ nfet }} {{ mos(d.M1) }}
XM2 {{ dp }} INN {{ tail }} VSS {{ nfet }} {{ mos(d.M1) }}
XMD1 KD INP KD VSS {{ nfet }} {{ mos(d.MD) }}
XMD2 KD INN KD VSS {{ nfet }} {{ mos(d.MD) }}
{% if d.MDC is defined %}
XMDC1 CLK INP CLK VSS {{ nfet }} {{ mos(d.MDC) }}
XMDC2 CLK INN CLK VSS {{ nfet }} {{ mos(d.MDC) }}
{% endif %}
