"""Offset: mismatch Monte Carlo with the kit's <corner>_mm models, the trip point of each sample found on the
first strobe after idle and in steady state at the spec's strobe (bench_offset.cir.j2 says how); the row's
figure is the worse of the two.

Samples are split over parallel ngspice processes; each process loads the models once and runs its share
of seeds. A sample whose flip point lies outside the search window is reported as clipped, never as a value.
"""
import math
import re

import numpy as np

from .. import netlist
from ..errors import ChimlaError
from ..ngspice import run_many, workers
from ..spec import Spec
from . import harness as H

WINDOW_V = 0.1
ITERATIONS = 10          # 2*WINDOW/2^10 = 0.2 mV resolution
# warm-up strobes before the steady bisection's first step: the sweep settles every rival within 3 strobes
# (dynbias: 5) to 1 mV on every node (harness.SETTLE_V); the bisection's own early steps add more
N_WARM = 2
_LINE = re.compile(r"^OFFSET (\d+) (\S+) (\S+)", re.M)


def systematic(topology: str, spec: Spec, cond: H.Conditions, devices=None, cell=None, tag="") -> dict:
    """Trip point of the nominal cell (no mismatch) per mode, in mV: the kick and the circuit's own asymmetry."""
    r = run(topology, spec, cond, 1, devices=devices, cell=cell, tag=tag, mismatch=False)
    return {m: r[m]["mean_mv"] for m in H.MODES}


def _stats(seeds, samples, clipped) -> dict:
    v = np.array([samples[s] for s in seeds if s in samples]) * 1e3
    sigma = float(np.std(v, ddof=1)) if len(v) > 1 else float("nan")
    if clipped:
        sigma = float("inf")     # a sample beyond ±window: the spread is at least that large, report as failing
    mean = float(np.mean(v)) if len(v) else float("nan")
    # the spec row holds the threshold error about VREF: random spread and systematic part together
    rms = math.hypot(sigma, mean) if math.isfinite(sigma) else float("inf")
    if len(v) == 1 and not clipped:
        rms = abs(mean)
    return dict(value=rms, sigma_mv=sigma, mean_mv=mean, clipped=clipped, samples_mv=v.tolist())


def run(topology: str, spec: Spec, cond: H.Conditions, runs: int, seed: int = 1, devices=None,
        cell: str | None = None, tag: str = "", progress=None, mismatch: bool = True, procs: int | None = None,
        n_warm: int = N_WARM) -> dict:
    if runs <= 0:
        raise ChimlaError(f"RUNS must be positive, got {runs}")
    devices = devices or netlist.load_sizes(topology)
    tim = H.timing(spec)
    seeds = list(range(seed, seed + runs))
    nproc = min(procs or workers(), runs)
    chunks = [seeds[i::nproc] for i in range(nproc)]
    jobs = []
    for mode in H.MODES:
        for k, chunk in enumerate(chunks):
            deck = H.deck(topology, devices, spec, cond, [], f"offset MC {topology} {cond.tag} {mode}", cell=cell,
                          template="bench_offset.cir.j2", lib_section=f"{cond.corner}_mm" if mismatch else cond.corner,
                          seeds=chunk, window=WINDOW_V, iterations=ITERATIONS, t_step_mc=20e-12, mode=mode,
                          n_warm=n_warm, t_decide=tim["t_eval"] + tim["period"] / 2 - 0.1e-9)
            jobs.append((deck, f"offset_{topology}_{cond.tag}{tag}{'' if mismatch else '_nom'}_{mode}_{k}"))
    outs = run_many(jobs, progress=progress)
    out = dict(unit="mV", runs=runs, seed=seed, corner=cond.tag, n_warm=n_warm)
    for i, mode in enumerate(H.MODES):
        samples, clipped = {}, []
        for text, _ in outs[i * nproc:(i + 1) * nproc]:
            for s, lo, hi in _LINE.findall(text):
                lo, hi = float(lo), float(hi)
                if hi >= WINDOW_V * 0.999 or lo <= -WINDOW_V * 0.999:
                    clipped.append(int(s))
                else:
                    samples[int(s)] = (lo + hi) / 2
        missing = set(seeds) - set(samples) - set(clipped)
        if missing:
            raise ChimlaError(f"offset MC {topology} {cond.tag} {mode}: no result for seeds {sorted(missing)[:5]}")
        out[mode] = _stats(seeds, samples, clipped)
    worse = max(H.MODES, key=lambda m: out[m]["value"])
    # the row's figure and the fields read downstream (margin's σ, plots) are the worse mode's
    out.update(value=out[worse]["value"], sigma_mv=max(out[m]["sigma_mv"] for m in H.MODES),
               mean_mv=out[worse]["mean_mv"], clipped=out[worse]["clipped"], samples_mv=out[worse]["samples_mv"],
               worse_mode=worse)
    return out
