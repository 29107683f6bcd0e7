{% extends "bench_base.cir.j2" %}
{% block control %}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
{% for c in cases %}
alter VML dc={{ c.vml }}
alter VREF dc={{ c.vref }}
tran {{ t_step }} {{ t_stop }}
wrdata case{{ loop.index0 }}.txt v(clk) v(inp) v(inn) v(outp) v(outn) i(VDD) i(VCLK) {{ states }}
destroy all
{% endfor %}
quit
.endc
{% endblock %}
