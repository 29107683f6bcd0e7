* chimla_tcam_row: per-row periphery. Word line WL = WE AND RSEL (NAND2 + inverter, so WL has a real driver
* rather than the bench's source); ML precharge PMOS on while PREB is low.
.subckt chimla_tcam_row WE RSEL PREB WL ML VDD VSS
XNP1 WLB WE VDD VDD {{ pfet }} W={{ r.WLP.w }} L={{ r.WLP.l }}
XNP2 WLB RSEL VDD VDD {{ pfet }} W={{ r.WLP.w }} L={{ r.WLP.l }}
XNN1 WLB WE NW VSS {{ nfet }} W={{ r.WLN.w }} L={{ r.WLN.l }}
XNN2 NW RSEL VSS VSS {{ nfet }} W={{ r.WLN.w }} L={{ r.WLN.l }}
XIP WL WLB VDD VDD {{ pfet }} W={{ r.WLINVP.w }} L={{ r.WLINVP.l }}
XIN WL WLB VSS VSS {{ nfet }} W={{ r.WLINVN.w }} L={{ r.WLINVN.l }}
XPRE ML PREB VDD VDD {{ pfet }} W={{ r.MLPRE.w }} L={{ r.MLPRE.l }}
.ends chimla_tcam_row

* chimla_tcam_sldrv: SL = SE AND S (NAND2 + inverter). SE low forces SL low, which is what keeps every compare
* stack off while the match lines precharge.
.subckt chimla_tcam_sldrv SE S SL VDD VSS
XNP1 SLN SE VDD VDD {{ pfet }} W={{ k.SLP.w }} L={{ k.SLP.l }}
XNP2 SLN S VDD VDD {{ pfet }} W={{ k.SLP.w }} L={{ k.SLP.l }}
XNN1 SLN SE NS VSS {{ nfet }} W={{ k.SLN.w }} L={{ k.SLN.l }}
XNN2 NS S VSS VSS {{ nfet }} W={{ k.SLN.w }} L={{ k.SLN.l }}
XIP SL SLN VDD VDD {{ pfet }} W={{ k.SLINVP.w }} L={{ k.SLINVP.l }}
XIN SL SLN VSS VSS {{ nfet }} W={{ k.SLINVN.w }} L={{ k.SLINVN.l }}
.ends chimla_tcam_sldrv

* chimla_tcam_wrdrv: write driver and precharge of one bit-line pair. While WE is low the pair precharges to VDD;
* while WE is high the precharge lets go and the (WE, D) stack pulls BLN low to write Q=1, the (WE, DB) stack
* pulls BL low to write Q=0.
.subckt chimla_tcam_wrdrv WE D BL BLN VDD VSS
XDIP DB D VDD VDD {{ pfet }} W={{ k.DINVP.w }} L={{ k.DINVP.l }}
XDIN DB D VSS VSS {{ nfet }} W={{ k.DINVN.w }} L={{ k.DINVN.l }}
XW1 BLN WE NA VSS {{ nfet }} W={{ k.WDN.w }} L={{ k.WDN.l }}
XW2 NA D VSS VSS {{ nfet }} W={{ k.WDN.w }} L={{ k.WDN.l }}
XW3 BL WE NB VSS {{ nfet }} W={{ k.WDN.w }} L={{ k.WDN.l }}
XW4 NB DB VSS VSS {{ nfet }} W={{ k.WDN.w }} L={{ k.WDN.l }}
XPR1 BL WE VDD VDD {{ pfet }} W={{ k.BLPRE.w }} L={{ k.BLPRE.l }}
XPR2 BLN WE VDD VDD {{ pfet }} W={{ k.BLPRE.w }} L={{ k.BLPRE.l }}
.ends chimla_tcam_wrdrv

* chimla_tcam_col: per-column periphery. S1 searches for a 1 (drives SL), S0 for a 0 (drives SLB); both low
* masks the column. W1/W0 are the values written into the Q1/Q0 storage cells of the selected row.
.subckt chimla_tcam_col SE S1 S0 WE W1 W0 SL SLB BL1 BL1N BL0 BL0N VDD VSS
XSL SE S1 SL VDD VSS chimla_tcam_sldrv
XSLB SE S0 SLB VDD VSS chimla_tcam_sldrv
XW1 WE W1 BL1 BL1N VDD VSS chimla_tcam_wrdrv
XW0 WE W0 BL0 BL0N VDD VSS chimla_tcam_wrdrv
.ends chimla_tcam_col
