{# Pre-amp precharge and the latch with its input devices: common to double-tail and dynamic bias.
   Outputs reset low through M10/M11 while DIN/DIP sit at VDD; the side whose Di falls first is released first. #}
XM4 DIN CLK VDD VDD {{ pfet }} W={{ d.M4.w }} L={{ d.M4.l }} nf={{ d.M4.nf }}
XM5 DIP CLK VDD VDD {{ pfet }} W={{ d.M4.w }} L={{ d.M4.l }} nf={{ d.M4.nf }}
XMT2 SP CLKB VDD VDD {{ pfet }} W={{ d.MT2.w }} L={{ d.MT2.l }} nf={{ d.MT2.nf }}
XLATCH OUTP OUTN SP VSS VSS VDD VSS chimla_latch
XM10 OUTP DIN VSS VSS {{ nfet }} W={{ d.M10.w }} L={{ d.M10.l }} nf={{ d.M10.nf }}
XM11 OUTN DIP VSS VSS {{ nfet }} W={{ d.M10.w }} L={{ d.M10.l }} nf={{ d.M10.nf }}
