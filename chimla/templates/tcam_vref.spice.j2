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
* series from VSS to VDD, VREF taken {{ tap }} diodes above VSS. Why VDD/2: the sense amplifiers are
* characterised for VCM 0.7..1.0 V (spec/mlsa.yaml vcm_range_v); VDD/2 stays inside it at every supply corner
* (0.81..0.99 V), where 3/5 VDD would reach 1.19 V at 1.98 V. The floor that measurement found: a miss row is
* decided by the SA's VREF-side input device alone, and on the extracted array at ff/-40 C/1.98 V that device
* needs VREF >= 0.85 V (VDD/2 gives 0.99 V there); at ss/-40 C/1.62 V VDD/2 (0.81 V) decides in 4.2 ns of the
* 4.8 ns read window, the tightest corner (report/tcam.md).
.subckt chimla_tcam_vref VREF VDD VSS
{% for i in range(n) %}
XD{{ i }} {{ node(i + 1) }} {{ node(i) }} chimla_tcam_vdiode
{% endfor %}
XDEC VREF VSS chimla_tcam_vdecap
.ends chimla_tcam_vref
