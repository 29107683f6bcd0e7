"""Match versus one-mismatch margin on a NOR match line, in units of the SA's sqrt(σos² + σn²), on the first
search after idle and in steady state at the spec's strobe (the figure is the worse of the two).

margin = min(V_ML,match(t_strobe) - VREF, VREF - V_ML,1mis(t_strobe)); both cases must also be decided
correctly by the SA itself (match -> OUTP high, one mismatch -> OUTN high).
"""
import math

import numpy as np

from .. import netlist
from ..spec import Spec
from . import harness as H

# compare-stack device of the 16T cell: minimum NMOS under logic rules (the array issue sizes the cell)
STACK = {"w": 0.42, "l": 0.15}


def measure(topology: str, spec: Spec, cond: H.Conditions, sigma_os_mv: float, sigma_n_mv: float,
            devices=None, cell=None) -> dict:
    devices = devices or netlist.load_sizes(topology)
    c = spec.conditions
    tim = H.timing(spec)
    t_search = tim["t_eval"] - float(c["t_search_s"])
    cells = int(c["cells_per_row"])
    jobs, names = [], []
    for label, mismatch in (("match", []), ("one_mismatch", [0])):
        case = H.Case(cond.vdd, float(c["vref_v"]), label)
        make = (lambda case, label, mismatch: lambda n: H.deck(
            topology, devices, spec, cond, [case], f"margin {label} {topology} {cond.tag}", cell=cell,
            template="bench_margin.cir.j2", t_open=t_search - 0.1e-9, t_search=t_search, strobes=n,
            cells=cells, mismatch=mismatch, stack=STACK, vml0=cond.vdd))(case, label, mismatch)
        jobs.append((make, [case]))
        names.append(f"margin_{label}_{topology}_{cond.tag}_{H.view_tag(cell)}")
    (rm,), (rx,) = H.simulate(jobs, spec, names)
    vref = float(c["vref_v"])
    sig = math.hypot(sigma_os_mv, sigma_n_mv)
    per = {}
    for mode in H.MODES:
        wm, wx = rm.wave(mode), rx.wave(mode)
        at = lambda w: float(np.interp(w.timing["t_eval"], w.t, w.inp))
        v_match, v_mis = at(wm), at(wx)
        m = min(v_match - vref, vref - v_mis)
        ok = H.decision(wm) == 1 and H.decision(wx) == -1 and (mode == "first" or (rm.settled and rx.settled))
        per[mode] = dict(value=(m * 1e3 / sig) if ok else float("-inf"), margin_mv=m * 1e3, v_match=v_match,
                         v_one_mismatch=v_mis, decisions_ok=ok)
    worse = min(H.MODES, key=lambda md: per[md]["value"])
    return dict(value=H.worse({md: per[md]["value"] for md in H.MODES}, "min"), unit="sigma",
                margin_mv=per[worse]["margin_mv"], v_match=per[worse]["v_match"],
                v_one_mismatch=per[worse]["v_one_mismatch"], sigma_mv=sig, decisions_ok=per[worse]["decisions_ok"],
                first=per["first"], steady=per["steady"], strobes=max(rm.strobes, rx.strobes))
