* chimla_tcam_vref: on-array VREF = VDD/2 for the row sense amplifiers. Two identical diode-connected pfets in
* series, each in its own n-well with body tied to source: same current, same |Vgs|, so the midpoint is VDD/2
* whatever the corner or temperature (a pfet-over-nfet divider moved 0.66..0.89 V). XDEC is an nfet used as a
* capacitor (gate = VREF, channel at VSS) so the strobe kickback of every row's INN lands on ~200 fF.
.subckt chimla_tcam_vref VREF VDD VSS
XPU VREF VREF VDD VDD {{ pfet }} W={{ v.P.w }} L={{ v.P.l }}
XPD VSS VSS VREF VREF {{ pfet }} W={{ v.P.w }} L={{ v.P.l }}
XDEC VSS VREF VSS VSS {{ nfet }} W={{ v.DECAP.w }} L={{ v.DECAP.l }}
.ends chimla_tcam_vref
