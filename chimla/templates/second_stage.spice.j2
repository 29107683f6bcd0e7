{# Pre-amp precharge and the latch with its input devices: common to double-tail and dynamic bias.
   Outputs reset low through M10/M11 while DIN/DIP sit at VDD; the side whose Di falls first is released first. #}
XM4 DIN CLK VDD VDD {{ pfet }} {{ mos(d.M4) }}
XM5 DIP CLK VDD VDD {{ pfet }} {{ mos(d.M4) }}
XMT2 SP CLKB VDD VDD {{ pfet }} {{ mos(d.MT2) }}
XLATCH OUTP OUTN SP VSS VSS VDD VSS chimla_latch
XM10 OUTP DIN VSS VSS {{ nfet }} {{ mos(d.M10) }}
XM11 OUTN DIP VSS VSS {{ nfet }} {{ mos(d.M10) }}
