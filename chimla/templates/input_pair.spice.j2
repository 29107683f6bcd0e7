{# Input pair with its kickback compensator; the same text in all three rivals.
   When CLK rises the pair's channel forms and, as its drains fall, it draws gate charge from the floating
   match line. MD1/MD2 are dummies with gate on the inputs and source+drain on KD; KD is CLKB inverted by a
   deliberately slow inverter (MKP/MKN), so the dummies' channels vanish, and hand the charge back, over the
   same ~200 ps in which the pair takes it. Sizes come from the charge balance in sizing.py. #}
XMCKP CLKB CLK VDD VDD {{ pfet }} W={{ d.MCKP.w }} L={{ d.MCKP.l }} nf={{ d.MCKP.nf }}
XMCKN CLKB CLK VSS VSS {{ nfet }} W={{ d.MCKN.w }} L={{ d.MCKN.l }} nf={{ d.MCKN.nf }}
XMKP KD CLKB VDD VDD {{ pfet }} W={{ d.MKP.w }} L={{ d.MKP.l }} nf={{ d.MKP.nf }}
XMKN KD CLKB VSS VSS {{ nfet }} W={{ d.MKN.w }} L={{ d.MKN.l }} nf={{ d.MKN.nf }}
XM1 {{ dn }} INP {{ tail }} VSS {{ nfet }} W={{ d.M1.w }} L={{ d.M1.l }} nf={{ d.M1.nf }}
XM2 {{ dp }} INN {{ tail }} VSS {{ nfet }} W={{ d.M1.w }} L={{ d.M1.l }} nf={{ d.M1.nf }}
XMD1 KD INP KD VSS {{ nfet }} W={{ d.MD.w }} L={{ d.MD.l }} nf={{ d.MD.nf }}
XMD2 KD INN KD VSS {{ nfet }} W={{ d.MD.w }} L={{ d.MD.l }} nf={{ d.MD.nf }}
XMDC1 CLK INP CLK VSS {{ nfet }} W={{ d.MDC.w }} L={{ d.MDC.l }} nf={{ d.MDC.nf }}
XMDC2 CLK INN CLK VSS {{ nfet }} W={{ d.MDC.w }} L={{ d.MDC.l }} nf={{ d.MDC.nf }}
