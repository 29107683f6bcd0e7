* chimla_latch: the latch stage shared by all three rivals (one source, included by each rival).
* Cross-coupled inverters. SP: common PMOS source; SNP/SNN: the NMOS sources of the OUTP/OUTN sides.
* StrongARM: SP=VDD, SNP/SNN = input-pair drains. Double-tail / dynamic bias: SP = clocked PMOS tail, SNP=SNN=VSS.
.subckt chimla_latch OUTP OUTN SP SNP SNN VDD VSS
XMLP1 OUTP OUTN SP VDD {{ pfet }} W={{ d.MLP.w }} L={{ d.MLP.l }} nf={{ d.MLP.nf }}
XMLP2 OUTN OUTP SP VDD {{ pfet }} W={{ d.MLP.w }} L={{ d.MLP.l }} nf={{ d.MLP.nf }}
XMLN1 OUTP OUTN SNP VSS {{ nfet }} W={{ d.MLN.w }} L={{ d.MLN.l }} nf={{ d.MLN.nf }}
XMLN2 OUTN OUTP SNN VSS {{ nfet }} W={{ d.MLN.w }} L={{ d.MLN.l }} nf={{ d.MLN.nf }}
.ends chimla_latch
