"""Match versus one-mismatch margin on a NOR match line, in units of the SA's sqrt(σos² + σn²).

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
        deck = H.deck(topology, devices, spec, cond, [case], f"margin {label} {topology} {cond.tag}", cell=cell,
                      template="bench_margin.cir.j2", t_open=t_search - 0.1e-9, t_search=t_search,
                      cells=cells, mismatch=mismatch, stack=STACK, vml0=cond.vdd)
        jobs.append((deck, [case]))
        names.append(f"margin_{label}_{topology}_{cond.tag}_{H.view_tag(cell)}")
    (wm,), (wx,) = H.simulate(jobs, spec, names)
    k = lambda w: np.searchsorted(w.t, tim["t_eval"])
    v_match, v_mis = float(wm.inp[k(wm)]), float(wx.inp[k(wx)])
    vref = float(c["vref_v"])
    m = min(v_match - vref, vref - v_mis)
    sig = math.hypot(sigma_os_mv, sigma_n_mv)
    ok = H.decision(wm) == 1 and H.decision(wx) == -1
    return dict(value=(m * 1e3 / sig) if ok else float("-inf"), unit="sigma", margin_mv=m * 1e3,
                v_match=v_match, v_one_mismatch=v_mis, sigma_mv=sig, decisions_ok=ok)
