"""Energy per decision versus ΔVin: VDD and clock-source energy over one full cycle from the CLK edge."""
from ..spec import Spec
from . import harness as H, sweep


def measure(topology: str, spec: Spec, cond: H.Conditions, short=True, devices=None, cell=None) -> dict:
    waves = sweep.run(topology, spec, cond, short, devices, cell)
    dv_spec = float(spec.conditions["dvin_delay_v"])
    pts = sorted((sweep.dvin(w) * 1e3, H.energy(w, cond.vdd) * 1e15) for w in waves)
    at_spec = [e for dv, e in pts if abs(abs(dv) - dv_spec * 1e3) < 1e-6]
    return dict(value=max(at_spec), unit="fJ", worst_fj=max(e for _, e in pts), points=pts)
