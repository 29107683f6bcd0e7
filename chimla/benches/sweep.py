"""ΔVin sweep in one ngspice process: the waves that the delay, energy and kickback benches measure."""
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


def _deck(topology, spec, cond, short, devices, cell):
    devices = devices or netlist.load_sizes(topology)
    dvins = DVINS_SHORT if short else DVINS_FULL
    vref = float(spec.conditions["vref_v"])
    cases = [H.Case(vref + dv, vref, f"{dv * 1e3:+g} mV") for dv in dvins]
    deck = H.deck(topology, devices, spec, cond, cases, f"sweep {topology} {cond.tag}", cell=cell)
    return deck, cases, hashlib.sha1(deck.encode()).hexdigest()[:12]


def cached(topology: str, spec: Spec, cond: H.Conditions, short=True, devices=None, cell=None):
    """The sweep's waves when this process has already simulated them, else None."""
    return _cache.get(_deck(topology, spec, cond, short, devices, cell)[2])


def run(topology: str, spec: Spec, cond: H.Conditions, short=True, devices=None, cell=None) -> list[H.Wave]:
    deck, cases, key = _deck(topology, spec, cond, short, devices, cell)
    with _lock:
        key_lock = _key_locks.setdefault(key, threading.Lock())
    with key_lock:                    # delay, energy and kickback of one corner share one simulation
        if key not in _cache:
            [waves] = H.simulate([(deck, cases)], spec, [f"sweep_{topology}_{cond.tag}_{key}"])
            _cache[key] = waves
    return _cache[key]


def dvin(w: H.Wave) -> float:
    return w.case.vml - w.case.vref
