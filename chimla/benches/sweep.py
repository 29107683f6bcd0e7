"""ΔVin sweep in one ngspice process: the periodic runs that the delay, energy and kickback benches measure."""
import hashlib
import threading

import numpy as np

from .. import netlist
from ..spec import Spec
from . import harness as H

# positive and negative ΔVin from 0.1 mV to 100 mV, two points a decade: enough for the ps/decade slope
DVINS_SHORT = tuple(s * v for v in (1e-4, 1e-3, 5e-3, 1e-2, 1e-1) for s in (1, -1))
DVINS_FULL = tuple(s * v for v in np.round(np.logspace(-4, -1, 10), 6).tolist() + [5e-3] for s in (1, -1))
_cache: dict = {}
_lock = threading.Lock()
_key_locks: dict = {}


def _job(topology, spec, cond, short, devices, cell, dvins=None):
    devices = devices or netlist.load_sizes(topology)
    dvins = dvins or (DVINS_SHORT if short else DVINS_FULL)
    vref = float(spec.conditions["vref_v"])
    cases = [H.Case(vref + dv, vref, f"{dv * 1e3:+g} mV") for dv in dvins]
    make = lambda n: H.deck(topology, devices, spec, cond, cases, f"sweep {topology} {cond.tag}", cell=cell,
                            strobes=n)
    return make, cases, hashlib.sha1(make(H.STROBES[0]).encode()).hexdigest()[:12]


def cached(topology: str, spec: Spec, cond: H.Conditions, short=True, devices=None, cell=None):
    """The sweep's runs when this process has already simulated them, else None."""
    return _cache.get(_job(topology, spec, cond, short, devices, cell)[2])


def run(topology: str, spec: Spec, cond: H.Conditions, short=True, devices=None, cell=None) -> list[H.Periodic]:
    make, cases, key = _job(topology, spec, cond, short, devices, cell)
    with _lock:
        key_lock = _key_locks.setdefault(key, threading.Lock())
    with key_lock:                    # delay, energy and kickback of one corner share one simulation
        if key not in _cache:
            [runs] = H.simulate([(make, cases)], spec, [f"sweep_{topology}_{cond.tag}_{key}"])
            _cache[key] = runs
    return _cache[key]


def dvin(r) -> float:
    return r.case.vml - r.case.vref


def settling(runs: list[H.Periodic], topology: str, devices=None, cell=None) -> dict:
    """What the record keeps of the periodic regime: strobes run, the worst settle error, and the pre-strobe
    node voltages of the first and the steady strobe at the spec's ΔVin (the +ΔVin case)."""
    nodes = H.state_nodes(topology, devices or netlist.load_sizes(topology), cell)
    worst = max(runs, key=lambda r: r.settle_v)
    ref = max(runs, key=lambda r: (dvin(r) > 0, -abs(abs(dvin(r)) - 5e-3)))
    return dict(strobes=max(r.strobes for r in runs), settle_mv=worst.settle_v * 1e3,
                settled=all(r.settled for r in runs),
                pre_first_v=dict(zip(nodes, ref.pre["first"])), pre_steady_v=dict(zip(nodes, ref.pre["steady"])))
