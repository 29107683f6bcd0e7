"""Energy per decision versus ΔVin: VDD and clock-source energy over one full cycle from the CLK edge, first
strobe after idle and steady state; the figure is the worse of the two at the spec's ΔVin."""
from ..spec import Spec
from . import harness as H, sweep


def measure(topology: str, spec: Spec, cond: H.Conditions, short=True, devices=None, cell=None) -> dict:
    runs = sweep.run(topology, spec, cond, short, devices, cell)
    dv_spec = float(spec.conditions["dvin_delay_v"])
    by_mode, curves = {}, {}
    for m in H.MODES:
        pts = sorted((sweep.dvin(r) * 1e3, H.energy(r.wave(m), cond.vdd) * 1e15) for r in runs)
        curves[m] = pts
        by_mode[m] = max(e for dv, e in pts if abs(abs(dv) - dv_spec * 1e3) < 1e-6)
    if not all(r.settled for r in runs):
        by_mode["steady"] = float("nan")
    pts = [(dv, max(a, b)) for (dv, a), (_, b) in zip(curves["first"], curves["steady"])]
    return dict(value=H.worse(by_mode), unit="fJ", first=by_mode["first"], steady=by_mode["steady"],
                worst_fj=max(e for _, e in pts), points=pts)
