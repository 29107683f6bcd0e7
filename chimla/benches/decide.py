"""First transient bench: does the cell resolve ±ΔVin around VREF with the ML floating on 50 fF, on the first
strobe after idle and in steady state at the spec's strobe?"""
import math

from .. import netlist
from ..spec import Spec
from . import harness as H, sweep


def run(topology: str, spec: Spec, cond: H.Conditions, dvins=(-5e-3, 5e-3), devices=None, tag="",
        cell=None) -> list[dict]:
    """Per ΔVin: each mode's decision, CLK-Q, energy and kick, and the row view: the decision when both modes
    agree (else 0, a failure), the worse delay, energy and kick."""
    devices = devices or netlist.load_sizes(topology)
    done = sweep.cached(topology, spec, cond, True, devices, cell)
    by_dv = {round(sweep.dvin(r), 9): r for r in done or []}
    if all(round(dv, 9) in by_dv for dv in dvins):
        # the delay/energy/kickback sweep of this process already holds these cases in the same harness
        runs = [by_dv[round(dv, 9)] for dv in dvins]
    else:
        make, cases, _ = sweep._job(topology, spec, cond, True, devices, cell, dvins=tuple(dvins))
        [runs] = H.simulate([(make, cases)], spec,
                            [f"decide_{topology}_{cond.tag}{tag}_{H.view_tag(cell)}"])
    out = []
    for dv, r in zip(dvins, runs):
        per = {}
        for m in H.MODES:
            w = r.wave(m)
            per[m] = dict(decision=H.decision(w), delay_ns=H.clk_q_delay(w) * 1e9,
                          energy_fj=H.energy(w, cond.vdd) * 1e15, kickback_mv=H.kickback(w) * 1e3)
        if not r.settled:
            per["steady"]["decision"] = 0
        same = per["first"]["decision"] == per["steady"]["decision"]
        worst = lambda k: max(per[m][k] for m in H.MODES) if all(math.isfinite(per[m][k]) for m in H.MODES) \
            else math.nan
        out.append(dict(dvin_mv=dv * 1e3, expected=1 if dv > 0 else -1,
                        decision=per["first"]["decision"] if same else 0, delay_ns=worst("delay_ns"),
                        energy_fj=worst("energy_fj"), kickback_mv=worst("kickback_mv"), first=per["first"],
                        steady=per["steady"], strobes=r.strobes, settle_mv=r.settle_v * 1e3))
    return out
