* chimla_tcam_vdiode: a diode-connected pfet in its own n-well, body tied to its source (A). Every diode of the
* stack then sees the same |Vgs| at the same current, whatever the corner, so the taps divide VDD in exact ratios.
.subckt chimla_tcam_vdiode A K
XP K K A A {{ pfet }} W={{ v.P.w }} L={{ v.P.l }}
.ends chimla_tcam_vdiode

* chimla_tcam_vdecap: an nfet used as a capacitor (gate = VREF, channel at VSS): the strobe kickback of every
* row's INN lands on it (~200 fF) instead of on the generator's microamp diodes.
.subckt chimla_tcam_vdecap VREF VSS
XDEC VSS VREF VSS VSS {{ nfet }} W={{ v.DECAP.w }} L={{ v.DECAP.l }}
.ends chimla_tcam_vdecap

* chimla_tcam_vref: on-array VREF = {{ tap }}/{{ n }} VDD for the row sense amplifiers: {{ n }} identical diodes in
* series from VSS to VDD, VREF taken {{ tap }} diodes above VSS. Why not VDD/2: a miss row (ML at 0 V) is decided
* by the SA's VREF-side input device alone, whose overdrive is VREF - Vth; on the extracted array at
* ff/-40 C/1.98 V that device needs VREF >= 0.85 V to resolve inside the strobe window, at ss/-40 C/1.62 V VDD/2
* (0.81 V) took 4.2 ns of 4.8 ns, while VREF = 2/3 VDD (1.32 V at 1.98 V) made a match row decide "miss".
* {{ tap }}/{{ n }} sits inside that window at every corner measured (report/tcam.md).
.subckt chimla_tcam_vref VREF VDD VSS
{% for i in range(n) %}
XD{{ i }} {{ node(i + 1) }} {{ node(i) }} chimla_tcam_vdiode
{% endfor %}
XDEC VREF VSS chimla_tcam_vdecap
.ends chimla_tcam_vref
