{# Input pair with its kickback compensator; the same text in all three rivals.
   When CLK rises the pair's channel forms and, as its drains fall, it draws gate charge from the floating
   match line. MD1/MD2 are dummies with gate on the inputs and source+drain on KD; KD is CLKB inverted by a
   deliberately slow inverter (MKP/MKN), so the dummies' channels vanish, and hand the charge back, over the
   same ~200 ps in which the pair takes it. Sizes come from the charge balance in sizing.py. #}
{% if d.MKR is defined %}
{# KD as CLK through an always-on long NMOS (StrongARM): the channel resistance and MD's gate charge delay KD's
   rise; KD stops near VDD - Vth, well past the VREF - Vth at which the MD channels vanish. #}
XMKR KD VDD CLK VSS {{ nfet }} {{ mos(d.MKR) }}
{% else %}
XMCKP CLKB CLK VDD VDD {{ pfet }} {{ mos(d.MCKP) }}
XMCKN CLKB CLK VSS VSS {{ nfet }} {{ mos(d.MCKN) }}
XMKP KD CLKB VDD VDD {{ pfet }} {{ mos(d.MKP) }}
XMKN KD CLKB VSS VSS {{ nfet }} {{ mos(d.MKN) }}
{% endif %}
XM1 {{ dn }} INP {{ tail }} VSS {{ nfet }} {{ mos(d.M1) }}
XM2 {{ dp }} INN {{ tail }} VSS {{ nfet }} {{ mos(d.M1) }}
XMD1 KD INP KD VSS {{ nfet }} {{ mos(d.MD) }}
XMD2 KD INN KD VSS {{ nfet }} {{ mos(d.MD) }}
{% if d.MDC is defined %}
XMDC1 CLK INP CLK VSS {{ nfet }} {{ mos(d.MDC) }}
XMDC2 CLK INN CLK VSS {{ nfet }} {{ mos(d.MDC) }}
{% endif %}
{% if d.MDL is defined %}
{# Late compensator: the pair's last charge is drawn as its drain falls to ground (Miller, then triode).
   Inverters on the drains rise with that fall and empty the MDL dummies' channels on the same input. #}
XMIP1 DNB {{ dn }} VDD VDD {{ pfet }} {{ mos(d.MIP) }}
XMIN1 DNB {{ dn }} VSS VSS {{ nfet }} {{ mos(d.MIN) }}
XMIP2 DPB {{ dp }} VDD VDD {{ pfet }} {{ mos(d.MIP) }}
XMIN2 DPB {{ dp }} VSS VSS {{ nfet }} {{ mos(d.MIN) }}
XMDL1 DNB INP DNB VSS {{ nfet }} {{ mos(d.MDL) }}
XMDL2 DPB INN DPB VSS {{ nfet }} {{ mos(d.MDL) }}
{% endif %}
