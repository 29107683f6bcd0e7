* chimla_tcam_{{ rows }}x{{ cols }}: {{ rows }} rows x {{ cols }} columns of chimla_tcam_cell, one chimla_{{ sa }} per row
* comparing ML<r> (INP) with VREF (INN); MATCH<r> = OUTP is high when the row matches. Transistors only.
* Pins: CLK strobe (high = evaluate), PREB ML precharge (low = precharge), SE search enable, WE write enable,
* RSEL<r> row select, S1<c>/S0<c> search data, W1<c>/W0<c> write data, VREF, MATCH<r>/MISS<r>.
.subckt chimla_tcam_{{ rows }}x{{ cols }} CLK PREB SE WE VREF
+ {% for r in range(rows) %}RSEL{{ r }} {% endfor %}

+ {% for c in range(cols) %}S1_{{ c }} S0_{{ c }} W1_{{ c }} W0_{{ c }} {% endfor %}

+ {% for r in range(rows) %}MATCH{{ r }} MISS{{ r }} {% endfor %}

+ VDD VSS
{% if vref_gen %}
* VREF comes from the on-array generator; the VREF pin only lets a bench observe it
XVREF VREF VDD VSS chimla_tcam_vref
{% endif %}
{% for c in range(cols) %}
XCOL{{ c }} SE S1_{{ c }} S0_{{ c }} WE W1_{{ c }} W0_{{ c }} SL{{ c }} SLB{{ c }} BL1_{{ c }} BL1N_{{ c }} BL0_{{ c }} BL0N_{{ c }} VDD VSS chimla_tcam_col
{% endfor %}
{% for r in range(rows) %}
XROW{{ r }} WE RSEL{{ r }} PREB WL{{ r }} ML{{ r }} VDD VSS chimla_tcam_row
XSA{{ r }} CLK ML{{ r }} VREF MATCH{{ r }} MISS{{ r }} VDD VSS chimla_{{ sa }}
{% for c in range(cols) %}
XC{{ r }}_{{ c }} BL1_{{ c }} BL1N_{{ c }} BL0_{{ c }} BL0N_{{ c }} WL{{ r }} SL{{ c }} SLB{{ c }} ML{{ r }} VDD VSS chimla_tcam_cell
{% endfor %}
{% endfor %}
.ends chimla_tcam_{{ rows }}x{{ cols }}
