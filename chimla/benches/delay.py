"""CLK-Q delay versus ΔVin, first strobe after idle and steady state: the figure at the spec's ΔVin (the worse
of the two) and the slope in ps/decade (lead paper: -75/-85)."""
import numpy as np

from ..spec import Spec
from . import harness as H, sweep


def _one(runs, mode, dv_spec):
    pts = sorted((sweep.dvin(r), H.clk_q_delay(r.wave(mode)), H.decision(r.wave(mode))) for r in runs)
    wrong = [dv for dv, _, d in pts if d != (1 if dv > 0 else -1) and abs(dv) >= dv_spec]
    at_spec = [t for dv, t, _ in pts if abs(abs(dv) - dv_spec) < 1e-9]
    ok = at_spec and not wrong and all(np.isfinite(at_spec))
    if mode == "steady" and not all(r.settled for r in runs):
        ok = False
    return (max(at_spec) * 1e9 if ok else float("inf")), pts, wrong


def measure(topology: str, spec: Spec, cond: H.Conditions, short=True, devices=None, cell=None) -> dict:
    runs = sweep.run(topology, spec, cond, short, devices, cell)
    dv_spec = float(spec.conditions["dvin_delay_v"])
    got = {m: _one(runs, m, dv_spec) for m in H.MODES}
    by_mode = {m: got[m][0] for m in H.MODES}
    # the curve is the worse of the two per ΔVin
    pts = [(dv, max(a, b)) for (dv, a, _), (_, b, _) in zip(got["first"][1], got["steady"][1])]
    pos = [(dv, t) for dv, t in pts if dv > 0 and np.isfinite(t)]
    slope = float("nan")
    if len(pos) >= 3:
        x = np.log10([p[0] for p in pos])
        y = np.array([p[1] for p in pos]) * 1e12
        slope = float(np.polyfit(x, y, 1)[0])
    return dict(value=H.worse(by_mode), unit="ns", slope_ps_dec=slope, first=by_mode["first"],
                steady=by_mode["steady"], wrong_decisions_mv={m: [d * 1e3 for d in got[m][2]] for m in H.MODES},
                points=[(dv * 1e3, t * 1e9) for dv, t in pts],
                periodic=sweep.settling(runs, topology, devices, cell))
