"""Kickback: peak disturbance of the floating 50 fF ML at ΔVin = ±(spec ΔVin), and on a VREF line, first strobe
after idle and steady state (the figure is the worse of the two).

The ML row of the spec is measured with VREF stiff (the worst case for the ML, whose kick then becomes an
input offset). VREF's own disturbance is measured with VREF behind R_VREF, a bench stand-in for the
Thevenin resistance of a shared on-array divider; it is reported, not held against the ML row.
"""
import numpy as np

from .. import netlist
from ..spec import Spec
from . import harness as H, sweep

R_VREF = 10e3


def measure(topology: str, spec: Spec, cond: H.Conditions, short=True, devices=None, cell=None) -> dict:
    runs = sweep.run(topology, spec, cond, short, devices, cell)
    dv_spec = float(spec.conditions["dvin_delay_v"])
    by_mode, big, points = {}, 0.0, {}
    for m in H.MODES:
        at = [(sweep.dvin(r), H.kickback(r.wave(m))) for r in runs]
        by_mode[m] = max(k for dv, k in at if abs(abs(dv) - dv_spec) < 1e-9) * 1e3
        big = max(big, max(k for _, k in at))
        points[m] = sorted(at)
    if not all(r.settled for r in runs):
        by_mode["steady"] = float("nan")
    vref = vref_kick(topology, spec, cond, devices, cell)
    return dict(value=H.worse(by_mode), unit="mV", first=by_mode["first"], steady=by_mode["steady"],
                ml_any_dvin_mv=big * 1e3, vref_mv=vref * 1e3,
                points=[(dv * 1e3, max(a, b) * 1e3) for (dv, a), (_, b) in zip(points["first"], points["steady"])])


def vref_kick(topology, spec, cond, devices=None, cell=None) -> float:
    """Peak VREF-line disturbance over the first and the steady strobe, in V."""
    devices = devices or netlist.load_sizes(topology)
    vref = float(spec.conditions["vref_v"])
    dv = float(spec.conditions["dvin_delay_v"])
    cases = [H.Case(vref + dv, vref), H.Case(vref - dv, vref)]
    make = lambda n: H.deck(topology, devices, spec, cond, cases, f"vref kick {topology} {cond.tag}", cell=cell,
                            vref_node="VREFSRC", strobes=n,
                            extra=f"* bench-only VREF generator: Thevenin resistance and a VREF line as long as the ML\n"
                                  f"RVREF VREFSRC INN {R_VREF:g}\nCVREF INN 0 {spec.conditions['c_ml_f']}")
    [runs] = H.simulate([(make, cases)], spec, [f"vrefkick_{topology}_{cond.tag}_{H.view_tag(cell)}"])
    out = 0.0
    for r in runs:
        for m in H.MODES:
            w = r.wave(m)
            k0 = np.searchsorted(w.t, w.timing["t_eval"])
            sel = (w.t >= w.timing["t_eval"]) & (w.t <= w.timing["t_eval"] + w.timing["period"] / 2)
            out = max(out, float(np.max(np.abs(w.inn[sel] - w.inn[k0]))))
    return out
