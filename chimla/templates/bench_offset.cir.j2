{% extends "bench_base.cir.j2" %}
{# Mismatch Monte Carlo: per sample a new draw (setseed + mc_source, as toolchain.md prescribes), then the ΔVin
   where the decision flips is found by bisection on the ML precharge value: that is the sample's input-referred
   offset, kick-induced systematic part included.
   first: each bisection step is one strobe from the DC operating point (the first search after idle).
   steady: one transient per sample at the spec's strobe; the run stops at each strobe's decision instant,
   the control script reads OUTP-OUTN, halves the interval and alters the ML precharge source, which the switch
   copies onto the ML in the next reset: a successive approximation, one step a strobe, after n_warm warm-up
   strobes. A `stop when time > t` fires on the first time point past t (~2 ps: the outputs hold until the
   reset edge 100 ps later) and is deleted once met, or it would fire at every later point. The ΔVin of the strobe before does not move the trip (< 0.03 mV for ±20 mV, noise.py), so each
   step sees the steady regime. #}
{% block control %}
.control
option numdgt=7
{% for seed in seeds %}
setseed {{ seed }}
mc_source
{% if mode == "first" %}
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
{% else %}
let lo = {{ -window }}
let hi = {{ window }}
let mid = 0
alter VML dc = {{ vref }}
let k = 0
stop when time > {{ t_decide }}
tran {{ t_step_mc }} {{ t_decide + (n_warm + iterations - 1) * period }}
while k < {{ n_warm + iterations }}
  let n = length(v(outp))
  let dd = v(outp)[n-1] - v(outn)[n-1]
  if k >= {{ n_warm }}
    if dd > 0
      let hi = mid
    else
      let lo = mid
    end
  end
  let mid = (lo + hi) / 2
  let vml = {{ vref }} + mid
  alter VML dc = $&vml
  delete all
  let k = k + 1
  if k < {{ n_warm + iterations - 1 }}
    let tn = {{ t_decide }} + k * {{ period }}
    stop when time > $&tn
  end
  if k < {{ n_warm + iterations }}
    resume
  end
end
echo "OFFSET {{ seed }} $&lo $&hi"
destroy all
{% endif %}
{% endfor %}
quit
.endc
{% endblock %}
