* chimla_tcam_cell: 16T NOR-type TCAM cell. Two 6T storage cells hold the ternary value one-hot:
*   Q1 = data AND care (a stored 1), Q0 = NOT data AND care (a stored 0); Q1 = Q0 = 0 is "don't care" (X).
* Compare: ML-[Q1]-N1-[SLB]-VSS discharges ML when a stored 1 meets a search 0, ML-[Q0]-N0-[SL]-VSS when a
* stored 0 meets a search 1. X turns both top devices off, so it never pulls ML down.
* The search-line devices sit at the bottom so the SL edge couples into N0/N1, not straight onto the floating ML.
.subckt chimla_tcam_cell BL1 BL1N BL0 BL0N WL SL SLB ML VDD VSS
XPU1 Q1 Q1N VDD VDD {{ pfet }} W={{ c.PU.w }} L={{ c.PU.l }}
XPD1 Q1 Q1N VSS VSS {{ nfet }} W={{ c.PD.w }} L={{ c.PD.l }}
XPU1N Q1N Q1 VDD VDD {{ pfet }} W={{ c.PU.w }} L={{ c.PU.l }}
XPD1N Q1N Q1 VSS VSS {{ nfet }} W={{ c.PD.w }} L={{ c.PD.l }}
XPG1 BL1 WL Q1 VSS {{ nfet }} W={{ c.PG.w }} L={{ c.PG.l }}
XPG1N BL1N WL Q1N VSS {{ nfet }} W={{ c.PG.w }} L={{ c.PG.l }}
XPU0 Q0 Q0N VDD VDD {{ pfet }} W={{ c.PU.w }} L={{ c.PU.l }}
XPD0 Q0 Q0N VSS VSS {{ nfet }} W={{ c.PD.w }} L={{ c.PD.l }}
XPU0N Q0N Q0 VDD VDD {{ pfet }} W={{ c.PU.w }} L={{ c.PU.l }}
XPD0N Q0N Q0 VSS VSS {{ nfet }} W={{ c.PD.w }} L={{ c.PD.l }}
XPG0 BL0 WL Q0 VSS {{ nfet }} W={{ c.PG.w }} L={{ c.PG.l }}
XPG0N BL0N WL Q0N VSS {{ nfet }} W={{ c.PG.w }} L={{ c.PG.l }}
XC1 ML Q1 N1 VSS {{ nfet }} W={{ c.CMP.w }} L={{ c.CMP.l }}
XC1S N1 SLB VSS VSS {{ nfet }} W={{ c.CMP.w }} L={{ c.CMP.l }}
XC0 ML Q0 N0 VSS {{ nfet }} W={{ c.CMP.w }} L={{ c.CMP.l }}
XC0S N0 SL VSS VSS {{ nfet }} W={{ c.CMP.w }} L={{ c.CMP.l }}
.ends chimla_tcam_cell
