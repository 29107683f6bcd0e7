"""The chimla command: size, bench, layout, tcam, compare."""
import argparse
import sys

from . import TOPOLOGIES, ROOT
from .errors import ChimlaError

DEFAULT_SPEC = ROOT / "spec" / "mlsa.yaml"
NOT_BUILT = {"layout": "issue 4", "tcam": "issue 5", "compare": "issue 6"}
BENCHES = ("decide",)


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


def cmd_bench(args):
    from . import pdk, spec as specmod
    from .benches import decide, harness
    if args.bench not in BENCHES:
        raise ChimlaError(f"unknown bench '{args.bench}': built so far: {', '.join(BENCHES)}")
    sp = specmod.load(args.spec)
    pdk.check_corner(args.corner)
    pdk.check_temp(args.temp)
    vdd = args.vdd if args.vdd is not None else sp.vdd
    if not 1.0 <= vdd <= 2.0:
        raise ChimlaError(f"supply {vdd} V is outside 1.0..2.0 V for 1.8 V devices")
    tops = list(TOPOLOGIES) if args.topology == "all" else [args.topology]
    from .netlist import check_topology
    for t in tops:
        check_topology(t)
    cond = harness.Conditions(args.corner, args.temp, vdd)
    bad = 0
    for t in tops:
        for r in decide.run(t, sp, cond):
            ok = r["decision"] == r["expected"]
            bad += not ok
            print(f"{t:10s} {cond.tag:16s} dVin {r['dvin_mv']:+6.1f} mV  decision {r['decision']:+d}  "
                  f"CLK-Q {r['delay_ns']:.3f} ns  energy {r['energy_fj']:.1f} fJ  kick {r['kickback_mv']:.1f} mV  "
                  f"{'OK' if ok else 'WRONG'}")
    return 1 if bad else 0


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="chimla", description="SKY130 match-line sense amplifiers, head to head")
    sub = p.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("size", help="hand analysis and device sizes")
    s.add_argument("--topology", default="all", help=f"{', '.join(TOPOLOGIES)} or all")
    s.add_argument("--spec", default=str(DEFAULT_SPEC))
    s.add_argument("--dry-run", action="store_true", help="print the arithmetic, write nothing")
    s.set_defaults(fn=cmd_size)
    b = sub.add_parser("bench", help="run a test bench")
    b.add_argument("bench", help=f"one of: {', '.join(BENCHES)}")
    b.add_argument("--topology", default="all")
    b.add_argument("--corner", default="tt")
    b.add_argument("--temp", type=float, default=27.0)
    b.add_argument("--vdd", type=float, default=None)
    b.add_argument("--spec", default=str(DEFAULT_SPEC))
    b.set_defaults(fn=cmd_bench)
    for name, issue in NOT_BUILT.items():
        n = sub.add_parser(name, help=f"not built yet ({issue})")
        n.add_argument("rest", nargs=argparse.REMAINDER)
        n.set_defaults(fn=lambda a, name=name, issue=issue: _not_built(name, issue))
    args = p.parse_args(argv)
    try:
        return args.fn(args)
    except ChimlaError as e:
        print(f"chimla: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("chimla: interrupted", file=sys.stderr)
        return 130


def _not_built(name, issue):
    print(f"chimla: '{name}' is not built yet ({issue})", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
