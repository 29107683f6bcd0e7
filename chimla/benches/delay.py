"""CLK-Q delay versus ΔVin: the figure at the spec's ΔVin and the slope in ps/decade (lead paper: -75/-85)."""
import numpy as np

from ..spec import Spec
from . import harness as H, sweep


def measure(topology: str, spec: Spec, cond: H.Conditions, short=True, devices=None, cell=None) -> dict:
    waves = sweep.run(topology, spec, cond, short, devices, cell)
    dv_spec = float(spec.conditions["dvin_delay_v"])
    pts = sorted((sweep.dvin(w), H.clk_q_delay(w), H.decision(w)) for w in waves)
    wrong = [dv for dv, _, d in pts if d != (1 if dv > 0 else -1) and abs(dv) >= dv_spec]
    at_spec = [t for dv, t, _ in pts if abs(abs(dv) - dv_spec) < 1e-9]
    value = max(at_spec) * 1e9 if at_spec and not wrong else float("inf")
    pos = [(dv, t) for dv, t, _ in pts if dv > 0 and np.isfinite(t)]
    slope = float("nan")
    if len(pos) >= 3:
        x = np.log10([p[0] for p in pos])
        y = np.array([p[1] for p in pos]) * 1e12
        slope = float(np.polyfit(x, y, 1)[0])
    return dict(value=value, unit="ns", slope_ps_dec=slope, wrong_decisions_mv=[d * 1e3 for d in wrong],
                points=[(dv * 1e3, t * 1e9) for dv, t, _ in pts])
