{% extends "bench_base.cir.j2" %}
{# Mismatch Monte Carlo: per sample a new draw (setseed + mc_source, as toolchain.md prescribes), then a
   bisection on the ML precharge value finds the ΔVin where the decision flips: that is the sample's
   input-referred offset, kick-induced systematic part included. #}
{% block control %}
.control
option numdgt=7
{% for seed in seeds %}
setseed {{ seed }}
mc_source
let lo = {{ -window }}
let hi = {{ window }}
let k = 0
while k < {{ iterations }}
  let mid = (lo + hi) / 2
  let vml = {{ vref }} + mid
  alter VML dc = $&vml
  tran {{ t_step_mc }} {{ t_decide + 0.1e-9 }}
  meas tran vop find v(outp) at={{ t_decide }}
  meas tran von find v(outn) at={{ t_decide }}
  let dd = vop - von
  if dd > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
echo "OFFSET {{ seed }} $&lo $&hi"
{% endfor %}
quit
.endc
{% endblock %}
