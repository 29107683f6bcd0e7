"""The chimla command: size, bench, check, layout, tcam, compare."""
import argparse
import math
import sys

from . import TOPOLOGIES, ROOT
from .errors import ChimlaError

DEFAULT_SPEC = ROOT / "spec" / "mlsa.yaml"
BENCHES = ("decide", "noise", "offset", "delay", "energy", "kickback", "vcm", "margin")


def cmd_size(args):
    from . import sizing, spec as specmod
    sp = specmod.load(args.spec)
    tops = sizing.all_topologies(args.topology)
    results = [(t, *sizing.size(t, sp)) for t in tops]      # all arithmetic first: nothing written on failure
    for t, devices, rep in results:
        print("\n".join(rep.lines))
        if not args.dry_run:
            sizing.write_sizes(t, devices, sp)
            print(f"   sizes written to sizes/{t}.yaml\n")
    return 0


def _topologies(name):
    from .netlist import check_topology
    return list(TOPOLOGIES) if name == "all" else [check_topology(name)]


def cmd_bench(args):
    from concurrent.futures import ThreadPoolExecutor
    from . import corners, spec as specmod
    from .ngspice import workers
    if args.bench not in BENCHES:
        raise ChimlaError(f"unknown bench '{args.bench}': choose one of {', '.join(BENCHES)}")
    if args.runs <= 0:
        raise ChimlaError(f"--runs must be positive, got {args.runs}")
    sp = specmod.load(args.spec)
    tops = _topologies(args.topology)
    conds = corners.parse(args.corner, args.temp, args.vdd, sp)
    tasks = [(t, c) for t in tops for c in conds]
    done = 0

    def one(task):
        nonlocal done
        value, text = _bench_one(args, sp, *task, procs=1 if len(tasks) > 1 else None)
        done += 1
        if len(tasks) > 1:
            print(f"[{done}/{len(tasks)}] {task[0]} {task[1].tag}", file=sys.stderr, flush=True)
        return task, value, text

    with ThreadPoolExecutor(max_workers=workers() if len(tasks) > 1 else 1) as pool:
        results = list(pool.map(one, tasks))
    row = sp.rows.get({"vcm": "noise", "decide": "delay"}.get(args.bench, args.bench))
    bad = 0
    for t in tops:
        mine = [(c, v, s) for (tt, c), v, s in results if tt == t]
        worst = None
        if row is not None:
            worst = row.worst([(v, c) for c, v, _ in mine])[1]
        for c, v, s in mine:
            verdict = "" if row is None else ("PASS" if row.met(v) else "FAIL")
            bad += verdict == "FAIL"
            mark = "  <- worst" if len(mine) > 1 and c is worst else ""
            limit = f"  [{row.title} {row.limit_text()}, brief {row.brief_limit:g}] {verdict}" if row else ""
            print(f"{t:10s} {c.tag:16s} {s}{limit}{mark}")
    return 1 if bad else 0


def _bench_one(args, sp, topology, cond, procs=None):
    from .benches import decide, delay, energy, kickback, margin, noise, offset
    b = args.bench
    cell = None
    if args.view == "extracted":
        from . import layout
        cell = layout.extracted_netlist(topology)
    if b == "decide":
        res = decide.run(topology, sp, cond, cell=cell)
        ok = all(r["decision"] == r["expected"] for r in res)
        worst = max(r["delay_ns"] for r in res) if ok else math.inf
        return worst, "  ".join(f"{r['dvin_mv']:+.0f} mV -> {r['decision']:+d} ({r['delay_ns']:.3f} ns)" for r in res)
    if b == "noise":
        r = noise.measure(topology, sp, cond, short=not args.full, cell=cell)
        return r["sigma_mv"], f"noise σ {r['sigma_mv']:.3f} mV rms, mean {r['mean_mv']:+.2f} mV, fit R² {r.get('fit_r2', float('nan')):.4f}"
    if b == "vcm":
        r = noise.measure_vcm(topology, sp, cond, short=not args.full, cell=cell)
        pts = r["points"] if "points" in r else r
        worst = max(p["sigma_mv"] for p in pts)
        return worst, "  ".join(f"VCM {p['vcm']:.2f} V: {p['sigma_mv']:.3f} mV" for p in pts)
    if b == "offset":
        r = offset.run(topology, sp, cond, args.runs, args.seed, cell=cell, procs=procs)
        return r["value"], (f"offset rms {r['value']:.2f} mV (σ {r['sigma_mv']:.2f}, μ {r['mean_mv']:+.2f}) "
                            f"{r['runs']} runs seed {r['seed']}" + (f" CLIPPED {len(r['clipped'])}" if r["clipped"] else ""))
    if b == "delay":
        r = delay.measure(topology, sp, cond, short=not args.full, cell=cell)
        return r["value"], f"CLK-Q {r['value']:.3f} ns at 5 mV, slope {r['slope_ps_dec']:.0f} ps/decade"
    if b == "energy":
        r = energy.measure(topology, sp, cond, short=not args.full, cell=cell)
        text = f"energy {r['value']:.1f} fJ at 5 mV (max over ΔVin {r['worst_fj']:.1f} fJ)"
        if cell is not None:                  # the brief's formulas with Cp from the extraction
            from . import cp_check
            text += "\n" + cp_check.text(cp_check.preamp(topology, sp, cond))
        return r["value"], text
    if b == "kickback":
        r = kickback.measure(topology, sp, cond, short=not args.full, cell=cell)
        return r["value"], (f"ML kick {r['value']:.1f} mV at ±5 mV (any ΔVin {r['ml_any_dvin_mv']:.1f}), "
                            f"VREF line {r['vref_mv']:.1f} mV")
    if b == "margin":
        o = offset.run(topology, sp, cond, args.runs, args.seed, cell=cell, procs=procs)
        n = noise.measure(topology, sp, cond, short=True, cell=cell)
        r = margin.measure(topology, sp, cond, o["sigma_mv"], n["sigma_mv"], cell=cell)
        return r["value"], (f"margin {r['margin_mv']:.0f} mV = {r['value']:.1f} σ (ML match {r['v_match']:.3f} V, "
                            f"one mismatch {r['v_one_mismatch']:.3f} V, σ {r['sigma_mv']:.2f} mV)")
    raise ChimlaError(f"unknown bench '{b}'")


def cmd_check(args):
    from . import check, corners, spec as specmod
    sp = specmod.load(args.spec)
    conds = corners.parse(args.corner, None, None, sp) if args.corner != "short" else list(corners.SHORT)
    tops = _topologies(args.topology)
    from . import results as store
    # through the result store: a figure measured from the same netlist, spec and bench code (by the tests or
    # by compare) is reused, anything stale is measured again
    results = store.measure(sp, [(t, c) for t in tops for c in conds], args.view, args.runs, args.seed)
    if not args.no_layout or args.view == "extracted":
        from . import layout
        for r in results:
            r.figures["area"] = layout.area_um2(r.topology)
    text, ok = check.table(sp, results)
    vcm_md = ""
    if args.vcm:
        from . import compare, report
        vcms = {t: report.vcm_record(sp, t, view=args.view) for t in tops}
        vcm_md = compare.vcm_text(sp, vcms, args.view)
        text += "\n\n" + vcm_md
        vcm_md = "\n## Noise over the VCM range\n\n```\n" + vcm_md + "\n```\n"
    print(check.detail(sp, results))
    print()
    print(check.periodic(sp, results))
    print()
    print(text)
    if args.report:
        from pathlib import Path
        path = Path(args.report)
        try:
            path.write_text(check.markdown(sp, results, f"{args.view.capitalize()} figures against the specification",
                                           args.view) + vcm_md)
        except OSError as e:
            raise ChimlaError(f"cannot write {path}: {e.strerror}") from None
    return 0 if ok else 1


def cmd_compare(args):
    from . import report, spec as specmod
    if args.runs <= 0:
        raise ChimlaError(f"--runs must be positive, got {args.runs}")
    sp = specmod.load(args.spec)
    if args.pex_runs <= 0:
        raise ChimlaError(f"--pex-runs must be positive, got {args.pex_runs}")
    return report.run(sp, args.out, args.corner, args.runs, args.seed, rerun=not args.cached_only,
                      pex_runs=args.pex_runs)


def cmd_mc(args):
    from . import corners, mc, spec as specmod
    if args.runs <= 0:
        raise ChimlaError(f"--runs must be positive, got {args.runs}")
    sp = specmod.load(args.spec)
    conds = corners.parse(args.corner, None, None, sp)
    recs = [r for c in conds for r in mc.run(sp, c, args.runs, args.seed, _topologies(args.topology))]
    text, _ = mc.table(sp, recs)
    print(text)
    return 0           # a job that measured: the verdict on these figures is compare's and check's


def cmd_unmet(args):
    from pathlib import Path
    from . import spec as specmod, unmet
    sp = specmod.load(args.spec)
    rows = unmet.run(sp, Path(args.junit) if args.junit else None)
    for line in rows:
        print(line)
    print(f"chimla unmet: {len(rows)} item(s) not met" if rows else "chimla unmet: empty: every figure met, every "
          "item of the brief built and proven", file=sys.stderr)
    return 1 if rows and args.strict else 0


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="chimla", description="SKY130 match-line sense amplifiers, head to head")
    sub = p.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("size", help="hand analysis and device sizes")
    s.add_argument("--topology", default="all", help=f"{', '.join(TOPOLOGIES)} or all")
    s.add_argument("--spec", default=str(DEFAULT_SPEC))
    s.add_argument("--dry-run", action="store_true", help="print the arithmetic, write nothing")
    s.set_defaults(fn=cmd_size)
    b = sub.add_parser("bench", help="run a test bench at one corner or over corners")
    b.add_argument("bench", help=f"one of: {', '.join(BENCHES)}")
    b.add_argument("--topology", default="all")
    b.add_argument("--corner", default="tt", help="tt ss ff sf fs ll hh hl lh, 'all' (5 x 3 temps x 3 supplies) or 'short'")
    b.add_argument("--temp", type=float, default=None, help="°C (default 27; with --corner all: -40, 27, 125)")
    b.add_argument("--vdd", type=float, default=None, help="V (default spec VDD; with --corner all: ±10 %%)")
    b.add_argument("--runs", type=int, default=30, help="Monte Carlo runs (offset, margin)")
    b.add_argument("--seed", type=int, default=1)
    b.add_argument("--full", action="store_true", help="long form (more ΔVin points, more strobes)")
    b.add_argument("--view", choices=("schematic", "extracted"), default="schematic",
                   help="simulate the schematic netlist or the extracted layout (PEX)")
    b.add_argument("--spec", default=str(DEFAULT_SPEC))
    b.set_defaults(fn=cmd_bench)
    c = sub.add_parser("check", help="every spec row of every rival at CI's corners, as a PASS/FAIL table")
    c.add_argument("--topology", default="all")
    c.add_argument("--corner", default="short", help="'short' (tt, ss/125/1.62, ff/-40/1.98) or 'all'")
    c.add_argument("--runs", type=int, default=30)
    c.add_argument("--seed", type=int, default=1)
    c.add_argument("--no-layout", action="store_true", help="skip the area row (no layout built)")
    c.add_argument("--report", default=None, help="also write the tables as markdown to this file")
    c.add_argument("--view", choices=("schematic", "extracted"), default="schematic",
                   help="simulate the schematic netlists or the extracted layouts (PEX)")
    c.add_argument("--vcm", action="store_true",
                   help="add the noise row's VCM condition (noise over vcm_range_v at tt in --view; cached)")
    c.add_argument("--spec", default=str(DEFAULT_SPEC))
    c.set_defaults(fn=cmd_check)
    m = sub.add_parser("compare", help="head-to-head report: schematic and extracted figures, verdict, plots")
    m.add_argument("--out", default=str(ROOT / "report"), help="folder for compare.md/.json, plots, datasheets")
    m.add_argument("--corner", default="short", help="'short' (tt, ss/125/1.62, ff/-40/1.98) or 'all'")
    m.add_argument("--runs", type=int, default=30, help="Monte Carlo runs per corner in the schematic check")
    m.add_argument("--pex-runs", type=int, default=10,
                   help="Monte Carlo runs per corner in the extracted check (a PEX transient costs ~10x)")
    m.add_argument("--seed", type=int, default=1)
    m.add_argument("--cached-only", action="store_true",
                   help="re-run nothing: report stale or absent results as missing")
    m.add_argument("--spec", default=str(DEFAULT_SPEC))
    m.set_defaults(fn=cmd_compare)
    mc = sub.add_parser("mc", help="mismatch Monte Carlo, schematic and extracted, offset and margin (make mc)")
    mc.add_argument("--topology", default="all")
    mc.add_argument("--corner", default="tt")
    mc.add_argument("--runs", type=int, default=200)
    mc.add_argument("--seed", type=int, default=1)
    mc.add_argument("--spec", default=str(DEFAULT_SPEC))
    mc.set_defaults(fn=cmd_mc)
    u = sub.add_parser("unmet", help="the one list of what is not met: figures, ledger, items of the brief")
    u.add_argument("--junit", default=None,
                   help="pytest's JUnit report of the run whose tests prove the brief's items (default "
                        "build/junit.xml, which make test writes)")
    u.add_argument("--strict", action="store_true", help="exit 1 when the list is not empty (a release gate)")
    u.add_argument("--spec", default=str(DEFAULT_SPEC))
    u.set_defaults(fn=cmd_unmet)
    from .layout.cli import add_parser as add_layout
    from .tcam.cli import add_parser as add_tcam
    add_layout(sub)
    add_tcam(sub)
    args = p.parse_args(argv)
    try:
        return args.fn(args)
    except ChimlaError as e:
        print(f"chimla: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("chimla: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
