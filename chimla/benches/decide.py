"""First transient bench: does the cell resolve ±ΔVin around VREF with the ML floating on 50 fF?"""
from .. import netlist
from ..spec import Spec
from . import harness as H, sweep


def run(topology: str, spec: Spec, cond: H.Conditions, dvins=(-5e-3, 5e-3), devices=None, tag="",
        cell=None) -> list[dict]:
    devices = devices or netlist.load_sizes(topology)
    vref = float(spec.conditions["vref_v"])
    done = sweep.cached(topology, spec, cond, True, devices, cell)
    by_dv = {round(sweep.dvin(w), 9): w for w in done or []}
    if all(round(dv, 9) in by_dv for dv in dvins):
        # the delay/energy/kickback sweep of this process already holds these cases in the same harness
        waves = [by_dv[round(dv, 9)] for dv in dvins]
    else:
        cases = [H.Case(vref + dv, vref, f"{dv * 1e3:+g} mV") for dv in dvins]
        deck = H.deck(topology, devices, spec, cond, cases, f"decide {topology} {cond.tag}", cell=cell)
        [waves] = H.simulate([(deck, cases)], spec,
                             [f"decide_{topology}_{cond.tag}{tag}{'_pex' if cell else ''}"])
    out = []
    for dv, w in zip(dvins, waves):
        out.append(dict(dvin_mv=dv * 1e3, expected=1 if dv > 0 else -1, decision=H.decision(w),
                        delay_ns=H.clk_q_delay(w) * 1e9, energy_fj=H.energy(w, cond.vdd) * 1e15,
                        kickback_mv=H.kickback(w) * 1e3))
    return out
