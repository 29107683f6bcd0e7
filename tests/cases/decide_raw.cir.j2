{% extends "bench_base.cir.j2" %}
{# The decision check's own deck (tests/test_decide.py): the benches' cell and sources, but its own transient
   (finer step, gear integration) and ngspice's binary raw file, read back with spicelib, not the benches'
   wrdata text. #}
{% block control %}
.options method=gear
.control
{% for c in cases %}
alter VML dc={{ c.vml }}
alter VREF dc={{ c.vref }}
tran {{ t_step / 2.5 }} {{ t_stop }}
write case{{ loop.index0 }}.raw v(clk) v(inp) v(outp) v(outn)
destroy all
{% endfor %}
quit
.endc
{% endblock %}
