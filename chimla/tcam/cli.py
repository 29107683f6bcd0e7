"""'chimla tcam': the transistor-level write-then-search pattern test of the NOR TCAM array.

The lead wires it in with add_parser(sub) on the chimla sub-parser set; the handler raises ChimlaError on bad
input (main() turns that into one line on stderr and exit code 2) and returns 1 when a row answers wrongly or the
margin misses 3 sigma or could not be measured.
"""
import math
import sys
from pathlib import Path

from .. import ROOT, TOPOLOGIES
from ..errors import ChimlaError

DEFAULT_SPEC = ROOT / "spec" / "mlsa.yaml"


def add_parser(sub):
    t = sub.add_parser("tcam", help="NOR TCAM array: write-then-search pattern test at transistor level")
    t.add_argument("--rows", type=int, default=8, help="1..16 (default 8)")
    t.add_argument("--cols", type=int, default=8, help="1..16 (default 8)")
    t.add_argument("--sa", default="strongarm",
                   help=f"sense amplifier: {', '.join(TOPOLOGIES)} (default: the winner after extraction)")
    t.add_argument("--pattern", action="append", required=True,
                   help="pattern file (format in chimla/tcam/pattern.py); repeat to run several in parallel")
    t.add_argument("--netlist", default=None,
                   help="simulate this netlist (e.g. extracted) holding chimla_tcam_<rows>x<cols> instead of the "
                        "schematic one")
    t.add_argument("--layout", action="store_true",
                   help="lay out the array (build/tcam/), sign it off (KLayout DRC, Magic + netgen LVS, Magic C "
                        "extraction) and run the patterns on the extracted netlist")
    t.add_argument("--rc", action="store_true",
                   help="with --layout: simulate the extraction with wire R (Magic extresist) as well as C; about "
                        "4x the simulation time of the C-only extraction")
    t.add_argument("--corner", default="tt",
                   help="tt ss ff sf fs ll hh hl lh, or 'short': tt/27 C/1.8 V, ss/125 C/1.62 V and ff/-40 C/1.98 V "
                        "one after the other (CI's three)")
    t.add_argument("--temp", type=float, default=None, help="°C (default 27; not with --corner short)")
    t.add_argument("--vdd", type=float, default=None, help="V (default: the spec's VDD; not with --corner short)")
    t.add_argument("--vref", type=float, default=None,
                   help="drive VREF from a bench pin at this voltage instead of the on-array generator (schematic "
                        "array only; for exploring the SA's VREF window)")
    t.add_argument("--vref-gen", action="store_true",
                   help="VREF from the on-array generator (VDD/2): the default, kept for old command lines")
    t.add_argument("--sigma-os", type=float, default=None, help="SA offset sigma in mV (default: spec limit)")
    t.add_argument("--sigma-n", type=float, default=None, help="SA noise in mV rms (default: spec limit)")
    t.add_argument("--short-ml-sl", default=None, metavar="ROW,COL",
                   help="plant a fault: ML<ROW> shorted to SL<COL> (the test must then fail)")
    t.add_argument("--write-netlist", default=None, metavar="FILE",
                   help="also write the schematic array netlist (for LVS) to FILE")
    t.add_argument("--spec", default=str(DEFAULT_SPEC))
    t.set_defaults(fn=cmd_tcam)
    return t


def parse_short(text):
    if text is None:
        return None
    try:
        r, c = (int(x) for x in text.split(","))
    except ValueError:
        raise ChimlaError(f"--short-ml-sl takes ROW,COL (two integers), got '{text}'") from None
    return r, c


def cmd_tcam(args) -> int:
    from .. import netlist as nl, pdk, spec as specmod
    from . import array, bench, pattern
    sp = specmod.load(args.spec)
    pattern.check_size(args.rows, args.cols)
    nl.check_topology(args.sa)
    conds = conditions(args.corner, args.temp, args.vdd, sp)
    vref_gen = args.vref is None
    vref = args.vref if args.vref is not None else float(sp.conditions["vref_v"])
    if args.vref is not None and args.vref_gen:
        raise ChimlaError("--vref and --vref-gen exclude each other: the generator sets VREF")
    if args.vref is not None and (args.netlist or args.layout):
        raise ChimlaError("--vref drives a bench pin into the schematic array only: an extracted array carries "
                          "its own VREF generator")
    for c in conds:
        if not 0.0 < vref < c.vdd:
            raise ChimlaError(f"VREF {vref} V must lie between 0 and VDD {c.vdd} V")
    sos = (args.sigma_os if args.sigma_os is not None else sp.rows["offset"].limit) * 1e-3
    sn = (args.sigma_n if args.sigma_n is not None else sp.rows["noise"].limit) * 1e-3
    if sos < 0 or sn < 0:
        raise ChimlaError("sigma values must not be negative")
    if sos == 0 and sn == 0:
        raise ChimlaError("--sigma-os and --sigma-n are both 0: the margin is counted in sigma, so one must be positive")
    short = parse_short(args.short_ml_sl)
    pats = [(Path(p).stem, pattern.parse(p, args.rows, args.cols)) for p in args.pattern]
    if args.rc and not args.layout:
        raise ChimlaError("--rc needs --layout: it picks the R+C extraction of the array's own layout")
    if args.layout:
        if args.netlist or short:
            raise ChimlaError("--layout takes no --netlist or --short-ml-sl: it simulates its own extraction of "
                              "the array")
        args.netlist = layout_signoff(args.rows, args.cols, args.sa, rc=args.rc)
        if args.netlist is None:
            return 1
    text = array.array_netlist(args.rows, args.cols, args.sa, vref_gen=vref_gen) if args.write_netlist else None
    rc = 0
    for c in conds:
        s = bench.Setup(args.rows, args.cols, args.sa, c.corner, c.temp, c.vdd, vref,
                        period=1.0 / float(sp.conditions["f_strobe_hz"]), c_load=float(sp.conditions["c_load_f"]),
                        netlist_file=args.netlist, short=short, vref_gen=vref_gen)
        rc = max(rc, report(bench.run(pats, s), pats, sos, sn, sp.rows["margin"]))
    if len(conds) > 1:
        print(f"chimla tcam: {'PASS' if rc == 0 else 'FAIL'} at " + ", ".join(c.tag for c in conds))
    if text is not None:
        Path(args.write_netlist).write_text(text)
    return rc


def conditions(corner, temp, vdd, sp) -> list:
    """The PVT points of one command: one corner, or 'short' (CI's three, each with its own supply)."""
    from .. import corners
    if corner == "short" and (temp is not None or vdd is not None):
        raise ChimlaError("--corner short sets its own temperatures and supplies: drop --temp/--vdd")
    if corner == "all":
        raise ChimlaError("chimla tcam takes one corner or 'short', not 'all' (one array run per point)")
    return corners.parse(corner, temp, vdd, sp)


def layout_signoff(rows, cols, sa, rc=False, out=sys.stdout):
    """Build and sign off the array layout; the extracted netlist path (C only, or R+C with rc) when clean, None
    otherwise."""
    from . import layout
    info = layout.current(rows, cols, sa)
    res = layout.signoff(rows, cols, sa, info, rc=rc)
    lv = res["lvs"]
    print(f"layout {res['cell']} sa={sa}: {res['bbox_um'][2]:.1f} x {res['bbox_um'][3]:.1f} um = "
          f"{res['area_um2']:.0f} um^2, cell {res['cell_area_um2']} um^2; KLayout DRC {res['drc']} "
          f"({', '.join(f'{k} {v}' for k, v in res['drc_rules'].items()) or 'feol beol offgrid floating_met'}); "
          f"LVS {lv['verdict']}{' PROPERTY ERRORS' if lv['property_errors'] else ''}; extracted ML C "
          f"{min(res['ml_cap_ff'].values()):.1f}..{max(res['ml_cap_ff'].values()):.1f} fF; "
          f"times {res['times_s']} s; {res['pex']}", file=out)
    if rc:
        print(f"wire R (extresist): ML metal {res['rc']['ml_wire_ohm']:.0f} ohm, SL {res['rc']['sl_wire_ohm']:.0f} "
              f"ohm, SLB {res['rc']['slb_wire_ohm']:.0f} ohm (worst row/column); simulating {res['rc']['netlist']}",
              file=out)
        return res["rc"]["netlist"] if res["clean"] else None
    return res["pex"] if res["clean"] else None


def report(results, pats, sigma_os, sigma_n, margin_row, out=sys.stdout) -> int:
    """Print the pattern results and the figures; 0 only when every checked row answered as expected and the
    margin, in σ, meets the spec's margin row (Row.met: a margin not measured, NaN or infinite is a FAIL)."""
    from .bench import figures
    s = results[0].setup
    src = s.netlist_file or "schematic"
    print(f"chimla tcam {s.rows}x{s.cols} sa={s.sa} {s.tag} VREF={'on-array generator' if s.vref_gen else f'bench pin {s.vref:g} V'} "
          f"netlist={src}"
          + (f" PLANTED SHORT ML{s.short[0]}-SL{s.short[1]}" if s.short else ""), file=out)
    bad = 0
    for (name, _), res in zip(pats, results):
        wrong = 0
        for rec in res.searches:
            n = sum(e != "-" and e != g for e, g in zip(rec["expected"], rec["got"]))
            n += max(0, len(rec["expected"]) - len(rec["got"]))     # a row with no answer read is wrong too
            wrong += n
            print(f"  {name}:{rec['line']:<3d} search {rec['key']}  expected {rec['expected']}  got {rec['got']}  "
                  f"{'FAIL' if n else 'OK'}", file=out)
        for f in res.failures:
            print(f"  FAIL {name} {f}", file=out)
        # the failure lines and the rows printed above count the same wrong rows; neither may hide the other
        wrong = max(wrong, len(res.failures))
        bad += wrong
        print(f"  {name}: {len(res.searches)} searches, {wrong} wrong rows, ngspice {res.wall_s:.1f} s", file=out)
    fg = figures(results, sigma_os, sigma_n)
    none = "none in the pattern" if fg.ml_probed else "n/a (the netlist does not name ML<r>)"
    mv = lambda v: none if v is None else f"{v * 1e3:.1f} mV"
    print(f"  ML at strobe: match rows min {mv(fg.v_match_min)}, one-mismatch rows max {mv(fg.v_mis1_max)}", file=out)
    if fg.v_match_eval_min is not None:
        print(f"  match-row ML lowest during evaluation (after the SA kickback): {fg.v_match_eval_min * 1e3:.1f} mV",
              file=out)
    need = margin_row.limit_text()
    if fg.margin_v is None:
        margin_ok = False
        print(f"  margin not measured ({none}), need {need}: FAIL", file=out)
    else:
        # a zero σ would make any margin infinite sigmas: no figure, so no pass
        k = fg.margin_v / fg.sigma_v if fg.sigma_v > 0 else math.nan
        margin_ok = margin_row.met(k)
        print(f"  margin {fg.margin_v * 1e3:.1f} mV = {k:.1f} sigma (sigma = sqrt({sigma_os * 1e3:g}^2 + "
              f"{sigma_n * 1e3:g}^2) mV = {fg.sigma_v * 1e3:.2f} mV), need {need}: "
              f"{'PASS' if margin_ok else 'FAIL'}", file=out)
    if fg.vref_window:
        lo, hi = fg.vref_window
        v0, v1 = fg.vref_range
        used = (f"on-array generator gave {v0 * 1e3:.0f} .. {v1 * 1e3:.0f} mV at the strobes" if s.vref_gen
                else f"bench pin at {s.vref * 1e3:.0f} mV")
        print(f"  VREF window set by the ML levels (3 sigma each side; the SA's own input range is narrower, see "
              f"report/tcam.md): {lo * 1e3:.0f} .. {hi * 1e3:.0f} mV (VREF: {used})", file=out)
    print(f"  search energy {fg.e_bit_j * 1e15:.2f} fJ/bit per search (all sources, mean over searches)", file=out)
    if fg.t_ml_s is not None:
        print(f"  search delay: SE 50 % to one-mismatch ML below VREF {fg.t_ml_s * 1e12:.0f} ps (worst); "
              f"strobe CLK-Q {fg.t_clkq_s * 1e12:.0f} ps (worst row)", file=out)
    else:
        print(f"  strobe CLK-Q {fg.t_clkq_s * 1e12:.0f} ps (worst row)", file=out)
    ok = bad == 0 and margin_ok
    print(f"  {'PASS' if ok else 'FAIL'}", file=out)
    return 0 if ok else 1


def main(argv=None) -> int:
    """Stand-alone entry (python -m chimla.tcam.cli tcam ...): the chimla command itself, one error contract."""
    from ..cli import main as chimla_main
    return chimla_main(argv)


if __name__ == "__main__":
    sys.exit(main())
