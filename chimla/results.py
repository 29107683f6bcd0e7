"""Measured results kept on disk with their provenance, so compare and CI reuse a simulation only while it
still describes the circuit.

A record is valid only for the exact text it was simulated from: the key hashes the cell netlist (schematic
from sizes/<t>.yaml, or the PEX text of the current layout), the spec file, the bench code and templates, and
the bench parameters. When any of them changes the record is stale: it is re-measured, or, with
`rerun=False`, reported missing with the reason; it is never silently reused.
"""
import dataclasses
import hashlib
import inspect
import json
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, check, netlist
from .benches import harness as H
from .errors import ChimlaError
from .spec import Spec

STORE = ROOT / "build" / "results"
VIEWS = ("schematic", "extracted")
# The cell templates are left out: the cell netlist text in the key already holds what they render (for the
# extracted view, the layout drawn from it), so a template edit that leaves one rival's netlist unchanged does
# not throw away that rival's records.
_CELL_TEMPLATES = {"strongarm.spice.j2", "doubletail.spice.j2", "dynbias.spice.j2", "input_pair.spice.j2",
                   "latch.spice.j2"}
_CODE = [*sorted((ROOT / "chimla" / "benches").glob("*.py")),
         *sorted(p for p in (ROOT / "chimla" / "templates").glob("*.j2") if p.name not in _CELL_TEMPLATES)]


def cell_text(topology: str, view: str) -> str:
    if view == "schematic":
        return netlist.cell_netlist(topology, netlist.load_sizes(topology))
    if view == "extracted":
        from . import layout
        return layout.extracted_netlist(topology)
    raise ChimlaError(f"unknown view '{view}': choose schematic or extracted")


def _sha(*parts: str) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(p.encode())
        h.update(b"\0")
    return h.hexdigest()[:16]


def code_sha() -> str:
    # check.measure is the bench composition a record holds; the rest of check.py (tables, verdicts) only reads
    # records, so editing a gate does not throw away an hour of simulation
    return _sha(inspect.getsource(check.measure), *(p.read_text() for p in _CODE))


def key(kind: str, topology: str, view: str, cell: str, spec: Spec, cond: H.Conditions, **params) -> str:
    return _sha(kind, topology, view, cell, spec_text(spec), code_sha(), cond.tag, json.dumps(params, sort_keys=True))


def spec_text(spec: Spec) -> str:
    """What of the spec a measurement depends on: its conditions and rows (the noise bench re-measures near a
    limit), not its comments, nor its `ci` plan (the runs and seed of a record are in its own key)."""
    return json.dumps(dict(conditions=spec.conditions, rows={k: dataclasses.asdict(r) for k, r in spec.rows.items()}),
                      sort_keys=True)


def _path(kind: str, topology: str, view: str, cond: H.Conditions, **params) -> Path:
    suffix = "".join(f"_{k[0]}{v}" for k, v in sorted(params.items()))
    return STORE / view / topology / f"{kind}_{cond.tag}{suffix}.json"


def _plain(x):
    if isinstance(x, np.generic):
        return _plain(x.item())
    if isinstance(x, float) and not math.isfinite(x):
        return str(x)                       # JSON has no inf/nan: keep them readable and reversible
    if isinstance(x, dict):
        return {k: _plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_plain(v) for v in x]
    return x


def _unplain(x):
    if isinstance(x, str) and x in ("inf", "-inf", "nan"):
        return float(x)
    if isinstance(x, dict):
        return {k: _unplain(v) for k, v in x.items()}
    if isinstance(x, list):
        return [_unplain(v) for v in x]
    return x


def provenance(k: str, cell: str) -> dict:
    try:
        ver = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=20).stdout.split("\n")[1]
    except (OSError, subprocess.SubprocessError, IndexError):
        ver = "unknown"
    return dict(key=k, netlist_sha=_sha(cell), code_sha=code_sha(), ngspice=ver.strip(" *"),
                measured_utc=time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime()))


def store(path: Path, k: str, cell: str, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".tmp{os.getpid()}")
    tmp.write_text(json.dumps(_plain({"provenance": provenance(k, cell), **data}), indent=1))
    os.replace(tmp, path)                  # a killed run leaves no half-written record behind


def fetch(path: Path, k: str) -> tuple[dict | None, str]:
    """(record, '') when fresh; (None, why) when absent or stale."""
    if not path.is_file():
        return None, "not measured"
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError:
        return None, "unreadable record"
    if data.get("provenance", {}).get("key") != k:
        return None, "stale: netlist, spec or bench code changed since it was measured"
    return _unplain(data), ""


@dataclass
class Missing:
    topology: str
    cond: H.Conditions
    view: str
    why: str


def measure(spec: Spec, tasks, view: str, runs: int, seed: int, short: bool = True, rerun: bool = True):
    """check.Result per (topology, Conditions) task, from fresh records or newly measured; Missing where a
    record is stale or absent and rerun is False."""
    cells = {t: cell_text(t, view) for t in {t for t, _ in tasks}}
    out, todo = {}, []
    for t, c in tasks:
        k = key("check", t, view, cells[t], spec, c, runs=runs, seed=seed, short=short)
        p = _path("check", t, view, c, runs=runs, seed=seed)
        rec, why = fetch(p, k)
        if rec:
            out[(t, c.tag)] = check.Result(t, c, rec["figures"], rec["notes"])
        elif rerun:
            todo.append((t, c, k, p, why))
        else:
            out[(t, c.tag)] = Missing(t, c, view, why)
    if todo:
        print(f"{view}: {len(todo)} of {len(tasks)} rival/corner results to measure "
              f"({len(tasks) - len(todo)} fresh in {STORE.relative_to(ROOT)})", file=sys.stderr, flush=True)
        sub = {t: cells[t] for t, *_ in todo} if view == "extracted" else None
        fresh = check.run_tasks(spec, [(t, c) for t, c, *_ in todo], runs, seed, short, sub)
        for (t, c, k, p, _), r in zip(todo, fresh):
            store(p, k, cells[t], dict(view=view, topology=t, corner=c.tag, short=short, figures=r.figures, notes=r.notes))
            out[(t, c.tag)] = r
    return [out[(t, c.tag)] for t, c in tasks]


def record(kind: str, topology: str, view: str, spec: Spec, cond: H.Conditions, make, rerun=True, **params):
    """A generic cached measurement: make() -> dict, stored under `kind` with the same provenance rules."""
    cell = cell_text(topology, view)
    k = key(kind, topology, view, cell, spec, cond, **params)
    p = _path(kind, topology, view, cond, **params)
    rec, why = fetch(p, k)
    if rec:
        return rec
    if not rerun:
        return Missing(topology, cond, view, why)
    data = {**make(), "params": params}
    store(p, k, cell, data)
    return _unplain(json.loads(json.dumps(_plain(data))))


def fresh_check(topology: str, view: str, spec: Spec, cond: H.Conditions) -> check.Result | None:
    """Any fresh check record of this rival and corner (whatever its MC size): its noise, curves, margin."""
    cell = cell_text(topology, view)
    for p in sorted((STORE / view / topology).glob(f"check_{cond.tag}_r*_s*.json")):
        try:
            d = json.loads(p.read_text())
            n = d["notes"]
        except (json.JSONDecodeError, KeyError):
            continue
        k = key("check", topology, view, cell, spec, cond, runs=n["runs"], seed=n["seed"], short=d["short"])
        rec, _ = fetch(p, k)
        if rec:
            return check.Result(topology, cond, rec["figures"], rec["notes"])
    return None


def latest(kind: str, topology: str, view: str, spec: Spec, cond: H.Conditions):
    """The fresh `kind` record with the most runs at this corner (e.g. `make mc RUNS=200`), or None."""
    cell = cell_text(topology, view)
    best = None
    for p in (STORE / view / topology).glob(f"{kind}_{cond.tag}_r*_s*.json"):
        try:
            params = json.loads(p.read_text())["params"]
        except (json.JSONDecodeError, KeyError):
            continue
        rec, _ = fetch(p, key(kind, topology, view, cell, spec, cond, **params))
        if rec and (best is None or rec["runs"] > best["runs"]):
            best = rec
    return best
