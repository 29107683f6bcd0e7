"""`chimla layout --topology {strongarm,doubletail,dynbias,all} [--signoff]` (wired into chimla/cli.py by add_parser)."""
from .. import ROOT, TOPOLOGIES
from ..netlist import check_topology


def add_parser(sub):
    p = sub.add_parser("layout", help="lay out a rival (GDS, PNG) and optionally sign it off (DRC, LVS, area)")
    p.add_argument("--topology", default="all", help=f"{', '.join(TOPOLOGIES)} or all")
    p.add_argument("--signoff", action="store_true",
                   help="KLayout DRC (sky130A_mr, full), Magic DRC, Magic+netgen LVS, PEX netlist")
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
        verdict = "clean" if r["clean"] and info["area_um2"] <= limit else "NOT CLEAN"
        bad += verdict != "clean"
        lvs_txt = ("match uniquely, no property errors" if lv["match"] else
                   "property errors" if lv["property_errors"] else "MISMATCH")
        print(f"{t:10s} DRC {r['drc']} (KLayout sky130A_mr) / {r['magic_drc']} (Magic)  LVS {lvs_txt}  "
              f"area {r['area_um2']:.1f} µm²  -> {verdict}")
        for rule, n in sorted({**r["drc_rules"], **r["magic_drc_rules"]}.items()):
            print(f"{'':10s}   {n:4d} {rule}")
        rows.append((t, r, lvs_txt, verdict))
    if args.signoff and args.topology == "all":
        _write_report(rows, limit)
    return 1 if bad else 0


def _area_limit(load_spec) -> float:
    return float(load_spec(ROOT / "spec" / "mlsa.yaml").rows["area"].limit)


def _write_report(rows, limit):
    lines = ["# Sign-off of the three rivals", "",
             "Written by `chimla layout --topology all --signoff` (`make signoff`).", "",
             "| rival | KLayout DRC (sky130A_mr, feol+beol+offgrid+floating_met) | Magic DRC | LVS (netgen) "
             f"| area µm² (limit {limit:g}) | verdict |",
             "|---|---|---|---|---|---|"]
    for t, r, lvs_txt, verdict in rows:
        lines.append(f"| {t} | {r['drc']} | {r['magic_drc']} | {lvs_txt} | {r['area_um2']:.1f} | {verdict} |")
    (ROOT / "report").mkdir(exist_ok=True)
    (ROOT / "report" / "signoff.md").write_text("\n".join(lines) + "\n")
