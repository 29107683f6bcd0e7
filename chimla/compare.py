"""The head-to-head: every spec row of every rival from the schematic and from the extracted layout, the
verdict that follows from that table, and the lead paper's 65 nm figures beside SKY130's.

Limits come from spec/mlsa.yaml only. A rival wins only if every row passes at every measured corner after
extraction; a row that was not measured is not a pass.
"""
import math
from dataclasses import dataclass, field

from . import TOPOLOGIES, check
from .results import Missing
from .spec import Spec

VIEWS = ("schematic", "extracted")
VCM_ROW = "noise_vcm"        # noise over the spec's VCM range: a condition of the noise row, held to its limit
# Lead paper (65 nm): double tail vs dynamic bias
PAPER = dict(energy_ratio=2.8, noise_mv=dict(doubletail=0.4, dynbias=0.45),
             slope_ps_dec=dict(doubletail=-75.0, dynbias=-85.0))


@dataclass
class Cell:
    """One rival, one row, one view: tt and worst-corner figures and the verdict over the corners."""
    tt: float = math.nan
    worst: float = math.nan
    worst_corner: str = ""
    passed: bool | None = None          # None: not measured (missing or stale)
    note: str = ""


@dataclass
class Table:
    rows: tuple
    cells: dict = field(default_factory=dict)        # (view, topology, row) -> Cell
    corners: dict = field(default_factory=dict)      # view -> corner tags measured
    missing: list = field(default_factory=list)      # human-readable reasons


def _cell(spec: Spec, key: str, vals: list[tuple[float, str]], note="", unmeasured: int = 0) -> Cell:
    """vals: the measured (figure, corner) pairs; unmeasured: corners of this rival that lack the figure."""
    row = spec.rows["noise" if key == VCM_ROW else key]
    ok = row.judge([v for v, _ in vals] + [None] * unmeasured)
    if not vals:
        return Cell(passed=None, note=note or "not measured")
    tt = next((v for v, tag in vals if tag.startswith("tt_27C")), math.nan)
    v, tag = row.worst(vals)
    if ok is None:
        note = "; ".join(x for x in (note, f"not measured at {unmeasured} corner(s)") if x)
    return Cell(tt, v, tag, ok, note)


def build(spec: Spec, by_view: dict, areas: dict, vcm: dict | None = None, mc: dict | None = None) -> Table:
    """by_view: view -> list of check.Result or results.Missing; vcm: view -> topology -> vcm record (tt);
    mc: (view, topology, corner tag) -> fresh `make mc` record, used for offset and margin when it has more runs.

    The extracted view measures its own noise (the noise bench attaches its device sources to the PEX devices
    too); a record without it carries the schematic's noise at the same corner, marked, and its margin is
    recomputed with that σn."""
    vcm, mc = vcm or {}, mc or {}
    t = Table(rows=check.ORDER + (VCM_ROW,))
    # a schematic record without noise gives the extracted view nothing to borrow: that corner stays unmeasured
    sch_noise = {(r.topology, r.cond.tag): r.figures["noise"]
                 for r in by_view.get("schematic", []) if not isinstance(r, Missing) and "noise" in r.figures}
    for view, res in by_view.items():
        t.corners[view] = sorted({r.cond.tag for r in res})
        for r in res:
            if isinstance(r, Missing):
                t.missing.append(f"{view} {r.topology} {r.cond.tag}: {r.why}")
        for top in [x for x in TOPOLOGIES if any(r.topology == x for r in res)]:
            mine = [r for r in res if r.topology == top and not isinstance(r, Missing)]
            lost = [r for r in res if r.topology == top and isinstance(r, Missing)]
            figs = {}
            notes = {}
            for r in mine:
                f = dict(r.figures)
                sig_os, changed = r.notes["offset_sigma_mv"], False
                if view == "extracted" and "noise" not in f and (top, r.cond.tag) in sch_noise:
                    f["noise"] = sch_noise[(top, r.cond.tag)]
                    notes["noise"] = "schematic σn (this record has no extracted noise)"
                    changed = True
                rec = mc.get((view, top, r.cond.tag))
                if rec and rec["runs"] > r.notes["runs"]:
                    f["offset"], sig_os, changed = rec["value"], rec["sigma_mv"], True
                    notes["offset"] = f"MC {rec['runs']} runs at {r.cond.tag}"
                s_n = f.get("noise", math.nan)
                s = math.hypot(sig_os, s_n) if math.isfinite(s_n) else math.nan
                if changed and math.isfinite(f.get("margin", math.nan)) and math.isfinite(s) and s > 0:
                    f["margin"] = r.notes["margin_mv"] / s        # in the σ of the figures shown beside it
                for k, v in f.items():
                    figs.setdefault(k, []).append((float(v), r.cond.tag))
            for key in check.ORDER:
                # NaN and inf stay in: a bench's NaN or inf is a wrong or missing decision, judged FAIL by the row
                vals = figs.get(key, [])
                gaps = len(mine) - len(vals)
                if key == "area":       # a property of the drawn cell, not of a corner
                    vals = [(float(areas[top]), "layout")] if areas.get(top) is not None else []
                    gaps = 0
                c = _cell(spec, key, vals, notes.get(key, ""), gaps)
                if key == "area":
                    c.tt = c.worst
                elif lost and c.passed:
                    c.passed = None                          # a corner missing: the row is not shown to hold
                    c.note = f"{len(lost)} corner(s) missing"
                t.cells[(view, top, key)] = c
            v = vcm.get(view, {}).get(top)
            if v is None or isinstance(v, Missing):
                t.cells[(view, top, VCM_ROW)] = Cell(note=v.why if v else "not measured")
            else:
                pts = [(p["sigma_mv"], f"VCM {p['vcm']:.2f} V") for p in v["points"]]
                c = _cell(spec, VCM_ROW, pts, f"{view}, {v['corner']}")
                c.tt = math.nan
                t.cells[(view, top, VCM_ROW)] = c
    return t


def _title(spec, key):
    if key == VCM_ROW:
        lo, hi = spec.conditions["vcm_range_v"]
        return f"noise over VCM {lo:g}-{hi:g} V"
    return spec.rows[key].title


def verdict(spec: Spec, t: Table, view: str = "extracted") -> dict:
    """Who meets every row at every corner in `view`; the smallest of them wins. With no winner: each rival's
    failing or unmeasured rows and how far beyond the limit they are."""
    tops = [x for x in TOPOLOGIES if (view, x, "area") in t.cells]
    passing, failing = [], {}
    for top in tops:
        bad = {}
        for key in t.rows:
            c = t.cells[(view, top, key)]
            if c.passed:
                continue
            row = spec.rows["noise" if key == VCM_ROW else key]
            if c.passed is None:
                bad[key] = dict(status="not measured", why=c.note if c.note != "not measured" else "no result")
                continue
            over = (c.worst - row.limit) if row.sense == "max" else (row.limit - c.worst)
            bad[key] = dict(status="FAIL", value=c.worst, corner=c.worst_corner, limit=row.limit, unit=row.unit,
                            beyond=over, beyond_pct=100 * over / row.limit if math.isfinite(over) else math.inf)
        if bad:
            failing[top] = bad
        else:
            passing.append(top)
    area = {x: t.cells[(view, x, "area")].worst for x in tops}
    passing.sort(key=lambda x: area[x])
    out = dict(view=view, passing=passing, failing=failing, winner=passing[0] if passing else None, areas=area)
    if len(passing) > 1:
        out["margin_um2"] = area[passing[1]] - area[passing[0]]
        out["runner_up"] = passing[1]
    return out


def verdict_text(spec: Spec, v: dict) -> str:
    lines = []
    if v["winner"]:
        w = v["winner"]
        extra = (f", {v['margin_um2']:.1f} µm² smaller than {v['runner_up']}" if "runner_up" in v
                 else ", the only rival that meets every row")
        lines.append(f"{v['view']}: {w} wins ({v['areas'][w]:.1f} µm²{extra})")
    else:
        lines.append(f"{v['view']}: no rival meets the specification at every corner")
    for top, bad in v["failing"].items():
        parts = []
        for key, b in bad.items():
            name = _title(spec, key)
            if b["status"] == "FAIL":
                by = "no valid figure (a wrong or no decision)" if not math.isfinite(b["beyond"]) else \
                    f"by {b['beyond']:.3g} {b['unit']} ({b['beyond_pct']:.0f} %)"
                parts.append(f"{name} {b['value']:.3g} {b['unit']} at {b['corner']}, {by}")
            else:
                parts.append(f"{name} not measured ({b['why']})")
        lines.append(f"  {top} does not meet: " + "; ".join(parts))
    return "\n".join(lines)


def _fmt(x):
    return "—" if math.isnan(x) else (f"{x}" if math.isinf(x) else f"{x:.3g}")


def _verd(c: Cell) -> str:
    return "n/m" if c.passed is None else ("PASS" if c.passed else "FAIL")


def text_table(spec: Spec, t: Table) -> str:
    h = (f"{'rival':10s} {'row':32s} {'brief':>6s} {'in force':>11s} | {'sch tt':>7s} "
         f"{'sch worst':>9s} {'corner':14s} {'':4s} | {'ext tt':>7s} {'ext worst':>9s} {'corner':14s} {'':4s}")
    lines = [h, "-" * len(h)]
    for top in TOPOLOGIES:
        if not any(k[1] == top for k in t.cells):
            continue
        for key in t.rows:
            row = spec.rows["noise" if key == VCM_ROW else key]
            s = [t.cells.get((v, top, key), Cell(note="view not run")) for v in VIEWS]
            marks = " *" if any(c.note for c in s) else ""
            lines.append(f"{top:10s} {_title(spec, key):32s} {row.brief_limit:6g} {row.limit_text():>11s} | "
                         + " | ".join(
                             f"{_fmt(c.tt):>7s} {_fmt(c.worst):>9s} {c.worst_corner[:14]:14s} {_verd(c):4s}"
                             for c in s) + marks)
    return "\n".join(lines)


def notes_text(spec: Spec, t: Table) -> str:
    out = []
    for (view, top, key), c in t.cells.items():
        if c.note:
            out.append(f"{view} {top} {_title(spec, key)}: {c.note}")
    return "\n".join(out + [f"missing: {m}" for m in t.missing])


def _agrees(measured, test):
    return None if not math.isfinite(measured) else bool(test)


def paper(by_view: dict) -> list[dict]:
    """SKY130 at tt beside the lead paper's 65 nm figures (double tail vs dynamic bias)."""
    def fig(view, top, what):
        for r in by_view.get(view, []):
            if not isinstance(r, Missing) and r.topology == top and r.cond.tag.startswith("tt_27C"):
                return r.figures.get(what, math.nan) if what != "slope" else r.notes.get("slope_ps_dec", math.nan)
        return math.nan
    rows = []
    for view in by_view:
        e_dt, e_db = fig(view, "doubletail", "energy"), fig(view, "dynbias", "energy")
        ratio = e_dt / e_db if e_db else math.nan
        rows.append(dict(view=view, figure="energy ratio double tail / dynamic bias", paper=PAPER["energy_ratio"],
                         sky130=ratio, agrees=_agrees(ratio, ratio > 1.5),
                         note=f"{e_dt:.0f} / {e_db:.0f} fJ at 5 mV; above 1.5 counts as agreeing: a clear saving, not the "
                              "paper's factor"))
        for top in ("doubletail", "dynbias"):
            if view == "schematic":
                n = fig(view, top, "noise")
                rows.append(dict(view=view, figure=f"noise {top} (mV rms)", paper=PAPER["noise_mv"][top], sky130=n,
                                 agrees=_agrees(n, abs(n - PAPER["noise_mv"][top]) <= 0.25 * PAPER["noise_mv"][top]),
                                 note="within 25 % counts as agreeing"))
            s = fig(view, top, "slope")
            rows.append(dict(view=view, figure=f"delay slope {top} (ps/decade)", paper=PAPER["slope_ps_dec"][top],
                             sky130=s, agrees=_agrees(s, abs(s - PAPER["slope_ps_dec"][top]) <= 0.25 * abs(PAPER["slope_ps_dec"][top])),
                             note="fit over +0.1..100 mV"))
        if view == "schematic":
            n_dt, n_db = fig(view, "doubletail", "noise"), fig(view, "dynbias", "noise")
            rows.append(dict(view=view, figure="noise dynamic bias / double tail", paper=0.45 / 0.4,
                             sky130=n_db / n_dt if n_dt else math.nan,
                             agrees=_agrees(n_db / n_dt if n_dt else math.nan, n_db > n_dt),
                             note="paper: dynamic bias slightly noisier"))
    return rows


def paper_text(rows) -> str:
    lines = [f"{'view':10s} {'figure':42s} {'65 nm paper':>11s} {'SKY130':>8s}  agrees"]
    for r in rows:
        lines.append(f"{r['view']:10s} {r['figure']:42s} {r['paper']:11.3g} {_fmt(r['sky130']):>8s}  "
                     f"{ {True: 'yes', False: 'no', None: 'n/m'}[r['agrees']] }  ({r['note']})")
    return "\n".join(lines)


def to_json(spec: Spec, t: Table, verdicts: dict, paper_rows, extra: dict) -> dict:
    rows = {}
    for (view, top, key), c in t.cells.items():
        row = spec.rows["noise" if key == VCM_ROW else key]
        rows.setdefault(top, {}).setdefault(key, dict(title=_title(spec, key), brief_limit=row.brief_limit,
                                                      limit=row.limit, unit=row.unit, sense=row.sense))[view] = \
            dict(tt=c.tt, worst=c.worst, worst_corner=c.worst_corner, verdict=_verd(c), note=c.note)
    return dict(rows=rows, corners=t.corners, missing=t.missing, verdicts=verdicts, paper=paper_rows, **extra)


def vcm_text(spec: Spec, vcms: dict, view: str = "schematic") -> str:
    """The noise row's VCM condition, one line per rival: σ at each VCM of vcm_range_v against the noise limit."""
    row = spec.rows["noise"]
    lines = [f"noise over VCM {' - '.join(f'{v:g}' for v in spec.conditions['vcm_range_v'])} V, {view} "
             f"(condition of the noise row, {row.limit_text()}; 'inf' = strobes unresolved in the bench window)"]
    for top, rec in vcms.items():
        if isinstance(rec, Missing):
            lines.append(f"{top:10s} not measured: {rec.why}")
            continue
        pts = sorted(rec["points"], key=lambda p: p["vcm"])
        ok = row.judge(p["sigma_mv"] for p in pts) is True
        lines.append(f"{top:10s} {rec['corner']:14s} " + "  ".join(
            f"{p['vcm']:.2f} V: {_fmt(p['sigma_mv'])} mV (R² {_fmt(p['fit_r2'])}, {p['unresolved']} unresolved)"
            for p in pts) + f"  {'PASS' if ok else 'FAIL'}")
    return "\n".join(lines)
