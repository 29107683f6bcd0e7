{% extends "bench_base.cir.j2" %}
{# Margin bench: the ML carries the compare stacks of a NOR row of {{ cells }} 16T cells (the 4-transistor
   compare part of each cell; the storage nodes D/DB and search lines SL/SLB are bench sources). The ML is
   precharged to VDD through the bench switch in every reset, the search lines rise t_search before each strobe
   and fall when the reset begins, as the array drives them every search. #}
{% block control %}
* compare stacks: branch a (SL, D) and branch b (SLB, DB) from ML to VSS
{% for i in range(cells) %}
XSA{{ i }} INP SL{{ i }} NA{{ i }} VSS {{ nfet }} W={{ stack.w }} L={{ stack.l }}
XDA{{ i }} NA{{ i }} D{{ i }} VSS VSS {{ nfet }} W={{ stack.w }} L={{ stack.l }}
XSB{{ i }} INP SLB{{ i }} NB{{ i }} VSS {{ nfet }} W={{ stack.w }} L={{ stack.l }}
XDB{{ i }} NB{{ i }} DB{{ i }} VSS VSS {{ nfet }} W={{ stack.w }} L={{ stack.l }}
* stored 1 in cell {{ i }}; search key {{ "0 (mismatch)" if i in mismatch else "1 (match)" }}
VD{{ i }} D{{ i }} 0 {{ vdd }}
VDB{{ i }} DB{{ i }} 0 0
VSL{{ i }} SL{{ i }} 0 PULSE(0 {{ vdd if i in mismatch else 0 }} {{ t_search }} {{ t_edge }} {{ t_edge }} {{ t_eval + period / 2 - t_search - t_edge }} {{ period }})
VSLB{{ i }} SLB{{ i }} 0 PULSE(0 {{ 0 if i in mismatch else vdd }} {{ t_search }} {{ t_edge }} {{ t_edge }} {{ t_eval + period / 2 - t_search - t_edge }} {{ period }})
{% endfor %}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {{ t_step }} {{ t_stop }}
wrdata case0.txt v(clk) v(inp) v(inn) v(outp) v(outn) i(VDD) i(VCLK) {{ states }}
quit
.endc
{% endblock %}
