"""Hold every measured figure against the spec table, per rival and corner; print the table CI reads.

Rows measured here: noise, offset (MC), delay, energy, kickback, margin; area comes from the layout when
it exists and is otherwise printed as not measured.
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from . import TOPOLOGIES, netlist
from .benches import delay, energy, harness as H, kickback, margin, noise, offset
from .ngspice import workers
from .spec import Spec

ORDER = ("noise", "offset", "delay", "energy", "kickback", "area", "margin")


@dataclass
class Result:
    topology: str
    cond: H.Conditions
    figures: dict = field(default_factory=dict)     # row -> value
    notes: dict = field(default_factory=dict)


def measure(topology: str, spec: Spec, cond: H.Conditions, runs: int, seed: int, short: bool = True,
            devices=None, cell=None, tag="") -> Result:
    devices = devices or netlist.load_sizes(topology)
    r = Result(topology, cond)
    d = delay.measure(topology, spec, cond, short, devices, cell)
    e = energy.measure(topology, spec, cond, short, devices, cell)
    k = kickback.measure(topology, spec, cond, short, devices, cell)
    # the steady bisection warms up as many strobes as the sweep needed to settle this cell here
    o = offset.run(topology, spec, cond, runs, seed, devices, cell, tag=tag, procs=1,
                   n_warm=max(offset.N_WARM, d["periodic"]["strobes"] - 1))
    n = noise.measure(topology, spec, cond, short, devices, cell=cell, clk_q_s=d["value"] * 1e-9)
    s_n = n["sigma_mv"] if n else float("nan")
    m = margin.measure(topology, spec, cond, o["sigma_mv"], s_n if n else 0.0, devices, cell)
    r.figures.update(delay=d["value"], energy=e["value"], kickback=k["value"], offset=o["value"],
                     margin=m["value"])
    # periodic operation: each row's figure above is the worse of the first strobe after idle and the steady
    # state; both are kept, with the evidence that the steady state was reached
    r.notes["modes"] = {row: {mode: x[mode]["value"] if isinstance(x[mode], dict) else x[mode] for mode in H.MODES}
                        for row, x in (("delay", d), ("energy", e), ("kickback", k), ("offset", o), ("margin", m))}
    r.notes["periodic"] = d["periodic"]
    if n:
        r.notes["noise_state_gap_mv"] = state_gap_mv(n.get("pre_state_v", {}), d["periodic"])
    if n:
        r.figures["noise"] = n["sigma_mv"]
    r.notes.update(slope_ps_dec=d["slope_ps_dec"], offset_sigma_mv=o["sigma_mv"], offset_mean_mv=o["mean_mv"],
                   runs=runs, seed=seed, vref_kick_mv=k["vref_mv"], margin_mv=m["margin_mv"],
                   noise_mean_mv=n["mean_mv"] if n else float("nan"))
    # the curves behind the figures, for the compare report's plots (kept so a cached result can draw them)
    r.notes.update(delay_points=d["points"], energy_points=e["points"], offset_samples_mv=o["samples_mv"],
                   offset_clipped=len(o["clipped"]), noise_points=n["points"] if n else [],
                   noise_fit_r2=n["fit_r2"] if n else float("nan"), noise_record=n)
    return r


def state_gap_mv(noise_pre: dict, periodic: dict) -> float:
    """How far the noise bench's regime (its own period, steady) starts a strobe from the spec cycle's first and
    steady strobes: the largest pre-strobe difference on the cell's own nodes, in mV (the ML left out: it sits
    at each regime's own ΔVin). Small, the noise σ stands for both; the report prints it beside σ."""
    gaps = [abs(v - periodic[key][n]) for n, v in noise_pre.items() if n != "INP"
            for key in ("pre_first_v", "pre_steady_v") if n in periodic.get(key, {})]
    return max(gaps) * 1e3 if gaps else float("nan")


def run(spec: Spec, conds, topologies=TOPOLOGIES, runs=30, seed=1, short=True, areas=None,
        cells: dict | None = None) -> list[Result]:
    """cells: topology -> netlist text replacing the schematic (the extracted layout)."""
    results = run_tasks(spec, [(t, c) for t in topologies for c in conds], runs, seed, short, cells)
    for r in results:
        if areas and r.topology in areas:
            r.figures["area"] = areas[r.topology]
    return results


def run_tasks(spec: Spec, tasks, runs=30, seed=1, short=True, cells: dict | None = None) -> list[Result]:
    """Measure (topology, Conditions) pairs in parallel, in input order, with progress on stderr."""
    done = 0
    t0 = time.monotonic()

    def one(task):
        nonlocal done
        cell = cells.get(task[0]) if cells else None
        res = measure(task[0], spec, task[1], runs, seed, short, cell=cell, tag="_pex" if cell else "")
        done += 1
        print(f"[{done}/{len(tasks)}] {task[0]} {task[1].tag} measured ({time.monotonic() - t0:.0f} s)",
              file=sys.stderr, flush=True)
        return res

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return list(pool.map(one, tasks))


def verdicts(spec: Spec, results: list[Result]) -> dict:
    """(topology, row) -> (worst value, worst corner tag, verdict) over the results' corners. The verdict is
    Row.judge's: False if a figure at any corner fails the row, None (not measured) if a corner lacks the figure,
    else True."""
    out = {}
    for t in {r.topology for r in results}:
        mine = [r for r in results if r.topology == t]
        for key in ORDER:
            row = spec.rows[key]
            vals = [(r.figures[key], r.cond.tag) for r in mine if key in r.figures]
            ok = row.judge([r.figures.get(key) for r in mine])
            if not vals:
                out[(t, key)] = (float("nan"), "not measured", None)
                continue
            v, tag = row.worst(vals)
            if ok is None:
                tag = f"{len(mine) - len(vals)} corner(s) n/m"
            out[(t, key)] = (v, tag, ok)
    return out


def table(spec: Spec, results: list[Result]) -> tuple[str, bool]:
    """The verdict per row; ok only when every row of every rival is measured and passes (n/m is no pass)."""
    v = verdicts(spec, results)
    lines = [f"{'rival':10s} {'row':34s} {'brief':>8s} {'in force':>10s} {'measured':>10s} {'unit':7s} "
             f"{'worst corner':18s} verdict"]
    ok = True
    for t in [t for t in TOPOLOGIES if any(r.topology == t for r in results)]:
        for key in ORDER:
            row = spec.rows[key]
            val, tag, passed = v[(t, key)]
            verdict = "n/m" if passed is None else ("PASS" if passed else "FAIL")
            ok &= passed is True
            lines.append(f"{t:10s} {row.title:34s} {row.brief_limit:8g} {row.limit_text():>10s} "
                         f"{val:10.3g} {row.unit:7s} {tag:18s} {verdict}")
    return "\n".join(lines), ok


def detail(spec: Spec, results: list[Result]) -> str:
    lines = [f"{'rival':10s} {'corner':16s} " + " ".join(f"{k:>9s}" for k in ORDER) + "  slope ps/dec  σos/μos mV"]
    for r in results:
        cells = " ".join(f"{r.figures.get(k, float('nan')):9.3g}" for k in ORDER)
        lines.append(f"{r.topology:10s} {r.cond.tag:16s} {cells}  {r.notes['slope_ps_dec']:8.0f}     "
                     f"{r.notes['offset_sigma_mv']:.2f}/{r.notes['offset_mean_mv']:+.2f} "
                     f"({r.notes['runs']} runs, seed {r.notes['seed']})")
    return "\n".join(lines)


PERIODIC_ROWS = ("offset", "delay", "energy", "kickback", "margin")


def periodic(spec: Spec, results: list[Result]) -> str:
    """First strobe after idle beside the steady state, per row, and the evidence of steady state: the strobes
    run, the settle error, the pre-strobe tail (the node whose memory the periodic regime exposes) and the gap
    between the noise bench's regime and the spec cycle's."""
    head = " ".join(f"{k + ' 1st/ss':>17s}" for k in PERIODIC_ROWS)
    lines = [f"{'rival':10s} {'corner':16s} {head}  strobes settle-mV  pre-strobe TAIL 1st/ss V  noise-gap mV"]
    for r in results:
        modes = r.notes.get("modes", {})
        cells = " ".join(f"{modes.get(k, {}).get('first', float('nan')):8.3g}/"
                         f"{modes.get(k, {}).get('steady', float('nan')):<8.3g}" for k in PERIODIC_ROWS)
        per = r.notes.get("periodic", {})
        tail = [per.get(key, {}).get("TAIL", float("nan")) for key in ("pre_first_v", "pre_steady_v")]
        lines.append(f"{r.topology:10s} {r.cond.tag:16s} {cells}  {per.get('strobes', 0):7d} "
                     f"{per.get('settle_mv', float('nan')):9.3f}  {tail[0]:10.3f}/{tail[1]:<10.3f}    "
                     f"{r.notes.get('noise_state_gap_mv', float('nan')):8.1f}")
    return "\n".join(lines)


def markdown(spec: Spec, results: list[Result], title: str, view: str) -> str:
    """The measured table as report/<view>.md: limits beside the brief's figures, corners, seeds, runs."""
    text, ok = table(spec, results)
    runs = sorted({(r.notes["runs"], r.notes["seed"]) for r in results})
    conds = sorted({r.cond.tag for r in results})
    out = [f"# {title}", "",
           f"Written by `chimla check` ({view} netlists). Corners: {', '.join(conds)}. Offset: kit mismatch "
           f"(`<corner>_mm`), {', '.join(f'{n} runs from seed {s}' for n, s in runs)}, bisection to 0.2 mV. "
           "Noise: device-noise sources checked against `.noise`, Gaussian CDF fit by binomial likelihood, re-measured with 3x the strobes near the limit (`chimla bench noise`).",
           "", "## Verdict per row (worst corner)", "", "```", text, "```", "",
           "## Every corner", "", "```", detail(spec, results), "```", "",
           "## Periodic operation: first strobe after idle and steady state", "",
           "Each figure above is the worse of the two (the spec's 100 MHz strobe; steady once every cell node's "
           f"pre-strobe voltage repeats within {H.SETTLE_V * 1e3:g} mV; noise is measured in its own periodic regime, "
           "whose pre-strobe state is this far from the spec cycle's: noise-gap).", "",
           "```", periodic(spec, results), "```", "",
           f"Overall: {'every row passes' if ok else 'at least one row FAILS or is not measured'}.", ""]
    return "\n".join(out)
