"""`chimla layout --topology {strongarm,doubletail,dynbias,all} [--signoff]` (wired into chimla/cli.py by add_parser)."""
from .. import ROOT, TOPOLOGIES
from ..netlist import check_topology


def add_parser(sub):
    p = sub.add_parser("layout", help="lay out a rival (GDS, PNG) and optionally sign it off (DRC, LVS, area)")
    p.add_argument("--topology", default="all", help=f"{', '.join(TOPOLOGIES)} or all")
    p.add_argument("--signoff", action="store_true",
                   help="KLayout DRC (sky130A_mr, full), Magic DRC, Magic+netgen LVS, PEX netlist, and every "
                        "spec row from the extracted netlist beside the schematic's (short corners)")
    p.add_argument("--runs", type=int, default=30, help="MC runs of the schematic's offset row (default 30)")
    p.add_argument("--pex-runs", type=int, default=10,
                   help="MC runs of the extracted offset row (default 10: a PEX transient costs ~10x)")
    p.add_argument("--seed", type=int, default=1, help="MC seed (default 1)")
    p.add_argument("--no-figures", action="store_true",
                   help="sign-off views only: skip the spec rows (DRC, LVS, area, PEX netlist)")
    p.set_defaults(fn=cmd_layout)
    return p


def cmd_layout(args) -> int:
    from . import build, signoff, extracted_netlist
    from ..spec import load as load_spec
    from ..errors import ChimlaError
    try:
        tops = list(TOPOLOGIES) if args.topology == "all" else [check_topology(args.topology)]
    except ChimlaError as e:
        raise ChimlaError(f"layout {args.topology}: {e}") from None
    if args.signoff and not args.no_figures and (args.runs <= 0 or args.pex_runs <= 0):
        raise ChimlaError(f"layout: --runs and --pex-runs must be positive, got {args.runs} and {args.pex_runs}")
    from ..pdk import pdk_root
    pdk_root()                  # the kit first: no GDS or PNG drawn for a kit that is not here
    limit = _area_limit(load_spec)
    rows, bad = [], 0
    for t in tops:
        info = build(t)
        print(f"{t:10s} layout {info['gds']}  area {info['area_um2']:.1f} µm² (limit {limit:g})  png {info['png']}")
        if not args.signoff:
            continue
        r = signoff(t)
        extracted_netlist(t)
        lv = r["lvs"]
        verdict = "clean" if r["clean"] else "NOT CLEAN"
        bad += verdict != "clean"
        lvs_txt = ("match uniquely, no property errors" if lv["match"] else
                   "property errors" if lv["property_errors"] else
                   "PIN MISMATCH" if lv["unique"] and not lv["pins_match"] else "MISMATCH")
        print(f"{t:10s} DRC {r['drc']} (KLayout sky130A_mr) / {r['magic_drc']} (Magic)  LVS {lvs_txt}  "
              f"area {r['area_um2']:.1f} µm²  -> {verdict}")
        for rule, n in sorted({**r["drc_rules"], **r["magic_drc_rules"]}.items()):
            print(f"{'':10s}   {n:4d} {rule}")
        rows.append((t, r, lvs_txt, verdict))
    figures = ""
    if args.signoff and not args.no_figures:
        figures, fig_ok = _figures(tops, args.runs, args.pex_runs, args.seed)
        print(figures)
        bad += not fig_ok
    if args.signoff and args.topology == "all":
        _write_report(rows, limit, figures, (args.runs, args.pex_runs), args.seed)
    return 1 if bad else 0


def _figures(tops, runs, pex_runs, seed) -> tuple[str, bool]:
    """Every spec row at the short corners, schematic beside extracted, through the result store (a figure
    measured from the same netlists and bench code is reused; anything stale is measured again)."""
    from .. import compare, corners, results
    from ..spec import load as load_spec
    from . import area_um2
    sp = load_spec(ROOT / "spec" / "mlsa.yaml")
    tasks = [(t, c) for t in tops for c in corners.SHORT]
    by_view = {v: results.measure(sp, tasks, v, n, seed) for v, n in zip(compare.VIEWS, (runs, pex_runs))}
    t = compare.build(sp, by_view, {x: area_um2(x) for x in tops})
    t.rows = tuple(r for r in t.rows if r != compare.VCM_ROW)      # the VCM condition is compare's
    ok = all(c.passed for (_, _, k), c in t.cells.items() if k != compare.VCM_ROW)
    return compare.text_table(sp, t), ok


def _area_limit(load_spec) -> float:
    return float(load_spec(ROOT / "spec" / "mlsa.yaml").rows["area"].limit)


def _write_report(rows, limit, figures="", runs=(30, 10), seed=1):
    lines = ["# Sign-off of the three rivals", "",
             "Written by `chimla layout --topology all --signoff` (`make signoff`).", "",
             "| rival | KLayout DRC (sky130A_mr, feol+beol+offgrid+floating_met) | Magic DRC | LVS (netgen) "
             f"| area µm² (limit {limit:g}) | verdict |",
             "|---|---|---|---|---|---|"]
    for t, r, lvs_txt, verdict in rows:
        lines.append(f"| {t} | {r['drc']} | {r['magic_drc']} | {lvs_txt} | {r['area_um2']:.1f} | {verdict} |")
    if figures:
        from .. import corners
        lines += ["", "## Every spec row, schematic beside extracted", "",
                  f"Short corners {', '.join(c.tag for c in corners.SHORT)}; offset from kit mismatch, {runs[0]} runs "
                  f"(schematic) and {runs[1]} runs (extracted) from seed {seed}; noise from the device-noise method on each view's own devices. "
                  "'worst' is the worst of the three corners, named beside it.", "", "```", figures, "```"]
    (ROOT / "report").mkdir(exist_ok=True)
    (ROOT / "report" / "signoff.md").write_text("\n".join(lines) + "\n")
