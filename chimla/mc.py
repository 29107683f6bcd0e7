"""`make mc`: the mismatch Monte Carlo of every rival, schematic and extracted, with the offset+noise margin.

Each (view, rival) runs its seeds in a few ngspice processes of ~CHUNK runs each (models load once per
process); the processes of one rival run in parallel (CHIMLA_JOBS). Results go to the result store with their
provenance and feed `chimla compare` (offset row, margin row, histograms).
"""
import math
import sys
import time

from . import TOPOLOGIES, results
from .benches import harness as H, margin, noise, offset
from .ngspice import workers
from .spec import Spec

CHUNK = 50          # runs per ngspice process: load (~3.5 s) stays < 10 % of a process's time


def noise_sigma(topology: str, spec: Spec, cond: H.Conditions) -> tuple[float, str]:
    """σn for the margin: the schematic noise of a fresh check record, else a (cached) noise run.
    Device noise cannot be injected into the PEX netlist (its devices are X0..Xn without the schematic's
    names), so the extracted margin uses the schematic σn too, and says so."""
    r = results.fresh_check(topology, "schematic", spec, cond)
    if r and math.isfinite(r.figures.get("noise", math.nan)):
        return r.figures["noise"], "schematic check record"
    rec = results.record("noise", topology, "schematic", spec, cond,
                         lambda: {"sigma_mv": noise.measure(topology, spec, cond, short=True)["sigma_mv"]})
    return rec["sigma_mv"], "schematic noise run"


def run_one(topology: str, view: str, spec: Spec, cond: H.Conditions, runs: int, seed: int, progress=None):
    def make():
        cell = results.cell_text(topology, view) if view == "extracted" else None
        procs = max(workers(), math.ceil(runs / CHUNK))
        o = offset.run(topology, spec, cond, runs, seed, cell=cell, tag="_pex" if cell else "", progress=progress,
                       procs=procs)
        s_n, src = noise_sigma(topology, spec, cond)
        m = margin.measure(topology, spec, cond, o["sigma_mv"], s_n, cell=cell)
        return dict(view=view, topology=topology, corner=cond.tag, runs=runs, seed=seed, value=o["value"],
                    sigma_mv=o["sigma_mv"], mean_mv=o["mean_mv"], samples_mv=o["samples_mv"],
                    clipped=o["clipped"], processes=procs, sigma_n_mv=s_n, noise_from=src,
                    margin_mv=m["margin_mv"], margin_sigma=m["value"])
    return results.record("mc", topology, view, spec, cond, make, runs=runs, seed=seed)


def run(spec: Spec, cond: H.Conditions, runs: int, seed: int, topologies=TOPOLOGIES, views=results.VIEWS):
    pairs = [(v, t) for v in views for t in topologies]
    t0 = time.monotonic()
    out = []
    for i, (v, t) in enumerate(pairs):
        def bar(done, total, i=i, v=v, t=t):
            frac = (i + done / total) / len(pairs)
            print(f"\rmc [{'#' * int(30 * frac):30s}] {100 * frac:3.0f} %  {v} {t} "
                  f"({time.monotonic() - t0:.0f} s)", end="", file=sys.stderr, flush=True)
        bar(0, 1)
        out.append(run_one(t, v, spec, cond, runs, seed, progress=bar))
    print(f"\rmc done: {len(pairs)} rival/view sets x {runs} runs in {time.monotonic() - t0:.0f} s" + " " * 20,
          file=sys.stderr, flush=True)
    return out


def _num(r, key, fmt, width):
    # a record without the figure prints a dash in its column instead of stopping the table
    v = r.get(key)
    return f"{v:{fmt}}" if v is not None else f"{'—':>{width}s}"


def table(spec: Spec, recs) -> tuple[str, bool]:
    """One line per MC record with the offset and margin verdicts (Row.met: NaN, inf or absent is FAIL)."""
    o_row, m_row = spec.rows["offset"], spec.rows["margin"]
    lines = [f"{'view':10s} {'rival':10s} {'corner':14s} {'runs':>5s} {'σ mV':>7s} {'μ mV':>7s} "
             f"{'rms mV':>7s} {'offset ' + o_row.limit_text():>15s} {'margin σ':>9s} {m_row.limit_text():>10s}"]
    ok = True
    for r in recs:
        po = o_row.met(r.get("value"))
        pm = m_row.met(r.get("margin_sigma"))
        ok &= po and pm
        clip = f"  {len(r['clipped'])} clipped" if r.get("clipped") else ""
        lines.append(f"{r['view']:10s} {r['topology']:10s} {r['corner']:14s} {r['runs']:5d} {_num(r, 'sigma_mv', '7.2f', 7)} "
                     f"{_num(r, 'mean_mv', '+7.2f', 7)} {_num(r, 'value', '7.2f', 7)} {'PASS' if po else 'FAIL':>15s} "
                     f"{_num(r, 'margin_sigma', '9.1f', 9)} {'PASS' if pm else 'FAIL':>10s}{clip}")
    return "\n".join(lines), ok
