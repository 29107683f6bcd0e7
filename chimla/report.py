"""`chimla compare --out DIR`: gather (or measure) every figure, then write the tables, plots and datasheets.

Everything is written into a scratch folder inside DIR and moved into place only when all of it exists, so an
interrupted or failing run leaves DIR as it was.
"""
import json
import math
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT, TOPOLOGIES, check, compare, corners, datasheet, plots, results
from .benches import harness as H, noise
from .errors import ChimlaError
from .results import Missing
from .spec import Spec

TT = H.Conditions("tt", 27.0, 1.8)


def writable_out(out) -> Path:
    out = Path(out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile(dir=out, prefix=".chimla-probe"):
            pass
    except OSError as e:
        raise ChimlaError(f"cannot write to --out {out}: {e.strerror or e}") from None
    return out


def _stage(msg, t0):
    print(f"compare: {msg} ({time.monotonic() - t0:.0f} s)", file=sys.stderr, flush=True)


def vcm_points(spec: Spec) -> list[float]:
    """The noise row's VCM condition: both ends of vcm_range_v and the nominal VREF. No centre point: at 0.85 V
    no rival's worst figure was set in either view (2026-12-17, tt: the worst was at 1.0 V, or 0.7 V where the
    extracted dynamic bias does not decide), and it cost a third of the VCM bench's CI time."""
    lo, hi = (float(x) for x in spec.conditions["vcm_range_v"])
    return sorted({lo, float(spec.conditions["vref_v"]), hi})


def vcm_record(spec: Spec, topology: str, rerun: bool = True, view: str = "schematic"):
    """Noise over VCM at tt in one view (the schematic, or the PEX netlist of the current layout), through the
    result store. The VREF point is the check's own tt noise record of that view when a fresh one is stored
    (the same call: measured once, not twice)."""
    def make():
        chk = results.fresh_check(topology, view, spec, TT)
        known = {float(spec.conditions["vref_v"]): chk.notes["noise_record"]} if chk else {}
        cell = results.cell_text(topology, view) if view == "extracted" else None
        return noise.measure_vcm(topology, spec, TT, short=True, vcms=vcm_points(spec), known=known, cell=cell)
    return results.record("vcm", topology, view, spec, TT, make, rerun=rerun, points="ends+vref")


def vcm_records(spec: Spec, topologies=TOPOLOGIES, rerun: bool = True, view: str = "schematic") -> dict:
    """vcm_record of several rivals side by side (CHIMLA_JOBS still bounds the ngspice processes)."""
    with ThreadPoolExecutor(max_workers=len(topologies)) as pool:
        return dict(zip(topologies, pool.map(lambda t: vcm_record(spec, t, rerun, view), topologies)))


def gather(spec: Spec, conds, runs: int, seed: int, rerun: bool = True, views=compare.VIEWS,
           vcm: bool = True, signoff: bool = True, pex_runs: int | None = None) -> dict:
    """runs: the check's MC size on the schematic; pex_runs (default: runs) on the extracted cells."""
    t0 = time.monotonic()
    from . import layout
    areas = {t: layout.area_um2(t) for t in TOPOLOGIES}
    tasks = [(t, c) for t in TOPOLOGIES for c in conds]
    by_view = {}
    for view in views:
        _stage(f"{view} figures", t0)
        n = pex_runs if view == "extracted" and pex_runs else runs
        by_view[view] = results.measure(spec, tasks, view, n, seed, rerun=rerun)
    vcms = {}
    if vcm:
        for view in views:
            _stage(f"noise vs VCM, {view}", t0)
            vcms[view] = vcm_records(spec, TOPOLOGIES, rerun, view)
    mc = {}
    for view in views:
        for t in TOPOLOGIES:
            for c in conds:
                rec = results.latest("mc", t, view, spec, c)
                if rec:
                    mc[(view, t, c.tag)] = rec
    so = {}
    if signoff:
        for t in TOPOLOGIES:
            _stage(f"sign-off {t}", t0)
            rec = results.record("signoff", t, "extracted", spec, TT, lambda t=t: layout.signoff(t), rerun=rerun)
            so[t] = None if isinstance(rec, Missing) else rec
    _stage("measured", t0)
    return dict(by_view=by_view, areas=areas, vcm=vcms, mc=mc, signoff=so)


def analyse(spec: Spec, g: dict) -> dict:
    table = compare.build(spec, g["by_view"], g["areas"], g["vcm"], g["mc"])
    verdicts = {v: compare.verdict(spec, table, v) for v in g["by_view"]}
    return dict(table=table, verdicts=verdicts, paper=compare.paper(g["by_view"]), vcm=g["vcm"])


def terminal(spec: Spec, a: dict) -> str:
    parts = [compare.text_table(spec, a["table"]), "", "* " + compare.notes_text(spec, a["table"]).replace(
        "\n", "\n* "), "", compare.paper_text(a["paper"]), ""]
    for view, recs in (a.get("vcm") or {}).items():
        parts += [compare.vcm_text(spec, recs, view), ""]
    parts += [compare.verdict_text(spec, v) for v in a["verdicts"].values()]
    return "\n".join(parts)


def _offset_samples(g: dict) -> dict:
    out = {}
    for view, res in g["by_view"].items():
        for t in TOPOLOGIES:
            best = max((r for k, r in g["mc"].items() if k[0] == view and k[1] == t), key=lambda r: r["runs"],
                       default=None)
            if best:
                out[(view, t)] = (best["samples_mv"], f"{best['runs']} runs {best['corner']}")
                continue
            r = next((r for r in res if not isinstance(r, Missing) and r.topology == t
                      and r.cond.tag == TT.tag), None)
            if r:
                out[(view, t)] = (r.notes["offset_samples_mv"], f"{r.notes['runs']} runs tt")
    return out


def _vcm_timing(g: dict) -> str:
    p = next((r["points"][0] for recs in g["vcm"].values() for r in recs.values() if isinstance(r, dict)), None)
    return f"{p['period_s'] * 1e9:g} ns and read {p['window_ns']:.2f} ns after CLK" if p else "(not measured)"


def markdown(spec: Spec, g: dict, a: dict, text: str, wall_s: float) -> str:
    runs = sorted({(r.notes["runs"], r.notes["seed"]) for res in g["by_view"].values() for r in res
                   if not isinstance(r, Missing)})
    mcs = sorted({(k[0], k[1], r["runs"], r["seed"], r["corner"]) for k, r in g["mc"].items()})
    lines = ["# Head to head: which MLSA is the smallest that meets the specification", "",
             "Written by `chimla compare --out report/` (regenerate with that one command). Limits: "
             "`spec/mlsa.yaml` only. Corners: " + "; ".join(f"{v}: {', '.join(c)}" for v, c in a["table"].corners.items())
             + f". Offset in the check: {', '.join(f'{n} runs from seed {s}' for n, s in runs)}"
             + (f"; `make mc` records used where larger: " + ", ".join(f"{v} {t} {n} runs seed {s} at {c}"
                                                                       for v, t, n, s, c in mcs) if mcs else "")
             + f". This run took {wall_s / 60:.1f} min (cached results are reused only while their netlist, "
               "spec and bench code are unchanged).", "",
             "## Verdict", ""]
    for v in a["verdicts"].values():
        lines += ["```", compare.verdict_text(spec, v), "```", ""]
    lines += ["## Every row, schematic and extracted (tt and worst corner)", "", "```", text.split("\n\n")[0], "```",
              "", "## Periodic operation: the first strobe after idle beside the steady state", "",
              "Every transient bench strobes the cell at the spec's 100 MHz with the ML precharged and floated each "
              "cycle; each figure above is the worse of the first strobe after idle and the steady state (warm-up "
              f"strobes counted until every cell node's pre-strobe voltage repeats within "
              f"{H.SETTLE_V * 1e3:g} mV). noise-gap: how far the noise bench's own periodic regime starts a strobe "
              "from the spec cycle's (the largest pre-strobe difference on the cell's nodes).", "",
              *[x for view, res in g["by_view"].items() for x in (
                  f"{view}:", "", "```", check.periodic(spec, [r for r in res if not isinstance(r, Missing)]),
                  "```", "")],
              "", "Notes:", "", *[f"- {n}" for n in compare.notes_text(spec, a["table"]).splitlines()], "",
              "What the VCM row measures: the short-form noise bench (device-noise sources, CDF fit over the "
              "strobes) with VREF at each VCM of `vcm_range_v` and the ML swept around it, at tt in both views, "
              f"strobed every {_vcm_timing(g)}. `inf` means more than 5 % of the strobes had not "
              "resolved by then: at that common mode the rival is too slow for the window, so it is a speed failure "
              "of the noise row's condition, not a noise figure. A low fit R² marks a σ to trust less.", "",
              "```", "\n\n".join(compare.vcm_text(spec, recs, view) for view, recs in g["vcm"].items()), "```", "",
              "## Against the lead paper (65 nm)", "", "```", compare.paper_text(a["paper"]), "```", "",
              "## Plots", "", "![CDF](cdf.png) ![energy](energy.png)", "", "![delay](delay.png) ![vcm](vcm.png)", "",
              "![offset](offset_hist.png)", "", "Layouts: " + " ".join(f"![{t}](layout_{t}.png)" for t in TOPOLOGIES),
              "", "Datasheets: " + ", ".join(f"[{t}](datasheet_{t}.md)" for t in TOPOLOGIES), ""]
    return "\n".join(lines)


def write(spec: Spec, out: Path, g: dict, a: dict, text: str, wall_s: float) -> list[Path]:
    out = writable_out(out)
    tmp = Path(tempfile.mkdtemp(dir=out, prefix=".compare-"))
    try:
        plots.cdf(g["by_view"], tmp)
        plots.energy(g["by_view"], tmp)
        plots.delay(g["by_view"], tmp)
        plots.vcm(g["vcm"], spec.rows["noise"].limit, tmp)
        plots.offset_hist(_offset_samples(g), spec.rows["offset"].limit, tmp)
        (tmp / "compare.md").write_text(markdown(spec, g, a, text, wall_s))
        js = compare.to_json(spec, a["table"], a["verdicts"], a["paper"],
                             dict(areas=g["areas"], wall_s=wall_s, generated_utc=time.strftime("%Y-%m-%dT%H:%M:%SZ",
                                                                                              time.gmtime())))
        (tmp / "compare.json").write_text(json.dumps(results._plain(js), indent=1))
        for t in TOPOLOGIES:
            (tmp / f"datasheet_{t}.md").write_text(
                datasheet.write(spec, t, a["table"], g["by_view"], g["signoff"].get(t), a["verdicts"])
                + f"\n![layout](layout_{t}.png)\n")
            src = ROOT / "report" / f"layout_{t}.png"
            if src.is_file() and src.resolve() != (out / src.name).resolve():
                shutil.copy(src, tmp / src.name)
        written = []
        for f in sorted(tmp.iterdir()):
            f.replace(out / f.name)
            written.append(out / f.name)
        return written
    except OSError as e:
        raise ChimlaError(f"cannot write the report into {out}: {e.strerror or e}") from None
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


def run(spec: Spec, out, corner="short", runs=30, seed=1, rerun=True, pex_runs=10) -> int:
    t0 = time.monotonic()
    out = writable_out(out)                         # fail before an hour of simulation, not after
    conds = list(corners.SHORT) if corner == "short" else corners.parse(corner, None, None, spec)
    g = gather(spec, conds, runs, seed, rerun, pex_runs=pex_runs)
    a = analyse(spec, g)
    text = terminal(spec, a)
    print(text)
    files = write(spec, out, g, a, text, time.monotonic() - t0)
    print(f"compare: wrote {len(files)} files to {out} in {time.monotonic() - t0:.0f} s", file=sys.stderr)
    return 0 if a["verdicts"].get("extracted", {}).get("winner") else 1
