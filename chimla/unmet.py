"""The one list of what is not met (`chimla unmet`, `make unmet`, printed at the end of every CI run).

Three sources, one line per item and nothing else:
- figures: every (rival, view, condition, row) that CI holds — all three rivals, the schematic and the extracted
  layout, the short corners, the noise row's VCM condition at tt in both views, the area of the drawn cell —
  read from the result store as CI left it. A figure beyond its limit, non-finite, absent or stale is unmet.
- the ledger `spec/unmet.yaml`: the figures known not to be met, each with its best figure and the issue that
  works on it; a row may be marked out of reach only with its analysis (a docs path) and three recorded
  attempts. CI holds the ledger to the measurements both ways (tests/test_ledger.py).
- the brief's checklist `spec/brief_items.yaml`: every row, bench, planted fault, array and report item of the
  brief with the tests that prove it; an item not built, or whose tests did not all pass in the last pytest run
  (build/junit.xml), is unmet.
"""
import math
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, TOPOLOGIES
from .errors import ChimlaError
from .spec import ROWS, VIEWS, Spec, read_yaml

LEDGER = ROOT / "spec" / "unmet.yaml"
ITEMS = ROOT / "spec" / "brief_items.yaml"
JUNIT = ROOT / "build" / "junit.xml"
LAYOUT = "layout"            # the view of the area row: a property of the drawn cell, not of a simulation
ATTEMPTS_OUT_OF_REACH = 3


@dataclass(frozen=True)
class Figure:
    """One figure CI holds. value is None when it was not measured (why says so)."""
    rival: str
    view: str
    condition: str           # a corner tag, 'tt_27C_1.8V VCM 0.70 V', or '-' for the area
    row: str
    value: float | None
    why: str = ""
    held: bool = True        # False: CI's plan (spec/mlsa.yaml ci:) does not measure it; printed, not ledgered

    @property
    def key(self) -> tuple:
        return (self.rival, self.view, self.condition, self.row)


def vcm_condition(corner_tag: str, vcm: float) -> str:
    return f"{corner_tag} VCM {vcm:.2f} V"


def met(spec: Spec, f: Figure) -> bool:
    """Measured, finite and within the limit in force (the spec row's own verdict); anything else is unmet."""
    return spec.rows[f.row].met(f.value)


def from_results(spec: Spec, by_view: dict, vcm: dict, areas: dict, conds) -> list[Figure]:
    """Figures from check.Result / results.Missing lists per view, vcm records per view, areas per rival.
    Every (rival, view, corner, row) of the plan is present: what the records lack is a Figure without value."""
    from .results import Missing
    out = []
    for view in VIEWS:
        got = {(r.topology, r.cond.tag): r for r in by_view.get(view, [])}
        for t in TOPOLOGIES:
            for c in conds:
                r = got.get((t, c.tag))
                for row in ROWS:
                    if row == "area":
                        continue
                    if r is None or isinstance(r, Missing):
                        why = r.why if isinstance(r, Missing) else "not measured"
                        out.append(Figure(t, view, c.tag, row, None, why))
                    elif row not in r.figures:
                        out.append(Figure(t, view, c.tag, row, None, "the record has no figure for this row"))
                    else:
                        out.append(Figure(t, view, c.tag, row, float(r.figures[row])))
            rec = vcm.get(view, {}).get(t)
            if view not in spec.ci["vcm_views"]:
                lo, hi = spec.conditions["vcm_range_v"]
                out.append(Figure(t, view, f"tt VCM {lo:g}-{hi:g} V", "noise", None, "not held by CI (ci.vcm_views "
                                  "in spec/mlsa.yaml); chimla compare measures it", held=False))
                continue
            if rec is None or isinstance(rec, Missing):
                lo, hi = spec.conditions["vcm_range_v"]
                out.append(Figure(t, view, f"tt VCM {lo:g}-{hi:g} V", "noise", None,
                                  rec.why if isinstance(rec, Missing) else "not measured"))
                continue
            tag = f"{rec['corner']}_{rec['temp']:g}C_{rec['vdd']:g}V"
            vref = float(spec.conditions["vref_v"])
            for p in sorted(rec["points"], key=lambda p: p["vcm"]):
                if abs(p["vcm"] - vref) > 1e-9:          # VCM = VREF is the corner's own noise figure above
                    out.append(Figure(t, view, vcm_condition(tag, p["vcm"]), "noise", float(p["sigma_mv"])))
    for t in TOPOLOGIES:
        a = areas.get(t)
        out.append(Figure(t, LAYOUT, "-", "area", None if a is None else float(a), "" if a is not None else
                          "no layout"))
    return out


def from_store(spec: Spec) -> list[Figure]:
    """What CI measured, read back from the result store without simulating anything."""
    from . import corners, layout, report, results
    conds = list(corners.SHORT)
    tasks = [(t, c) for t in TOPOLOGIES for c in conds]
    by_view = {v: results.measure(spec, tasks, v, spec.mc_runs(v), spec.ci["seed"], rerun=False) for v in VIEWS}
    vcm = {v: {t: report.vcm_record(spec, t, rerun=False, view=v) for t in TOPOLOGIES} for v in spec.ci["vcm_views"]}
    areas = {}
    for t in TOPOLOGIES:
        try:
            areas[t] = layout.area_um2(t)
        except ChimlaError:
            areas[t] = None
    return from_results(spec, by_view, vcm, areas, conds)


# ---- the ledger -------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    rival: str
    view: str
    condition: str
    row: str
    best: str                # the best figure measured, as text ('inf' when no decision)
    issue: int | None
    note: str
    out_of_reach: dict | None

    @property
    def key(self) -> tuple:
        return (self.rival, self.view, self.condition, self.row)


def load_ledger(path: Path = LEDGER) -> list[Entry]:
    path = Path(path)
    data = read_yaml(path, "ledger")
    rows = (data or {}).get("unmet")
    if not isinstance(rows, list):
        raise ChimlaError(f"ledger {path} needs an 'unmet' list (empty when everything is met)")
    out, seen = [], set()
    for i, r in enumerate(rows, 1):
        where = f"ledger {path} entry {i}"
        if not isinstance(r, dict):
            raise ChimlaError(f"{where} is not a mapping")
        for f in ("rival", "view", "condition", "row", "best"):
            if f not in r:
                raise ChimlaError(f"{where} lacks '{f}'")
        if r["rival"] not in TOPOLOGIES:
            raise ChimlaError(f"{where}: unknown rival '{r['rival']}'")
        if r["view"] not in (*VIEWS, LAYOUT):
            raise ChimlaError(f"{where}: unknown view '{r['view']}' (schematic, extracted or layout)")
        if r["row"] not in ROWS:
            raise ChimlaError(f"{where}: unknown row '{r['row']}'")
        oor = r.get("out_of_reach")
        if oor is not None:
            doc = ROOT / str((oor or {}).get("analysis", ""))
            attempts = (oor or {}).get("attempts") or []
            if not (oor or {}).get("analysis") or not doc.is_file():
                raise ChimlaError(f"{where}: out_of_reach needs 'analysis', the path of a committed doc")
            if not isinstance(attempts, list) or len(attempts) < ATTEMPTS_OUT_OF_REACH:
                raise ChimlaError(f"{where}: out_of_reach needs {ATTEMPTS_OUT_OF_REACH} recorded attempts, "
                                  f"got {len(attempts) if isinstance(attempts, list) else 0}")
        e = Entry(r["rival"], r["view"], str(r["condition"]), r["row"], str(r["best"]), r.get("issue"),
                  str(r.get("note", "")), oor)
        if e.key in seen:
            raise ChimlaError(f"{where}: {' '.join(e.key)} is listed twice")
        seen.add(e.key)
        out.append(e)
    return out


def hold(spec: Spec, figures: list[Figure], ledger: list[Entry]) -> tuple[list[Figure], list[Entry]]:
    """(figures not met and not in the ledger, ledger entries whose figure is now met or not held by CI)."""
    figures = [f for f in figures if f.held]
    unmet = {f.key for f in figures if not met(spec, f)}
    held = {f.key for f in figures}
    listed = {e.key for e in ledger}
    return ([f for f in figures if f.key in unmet and f.key not in listed],
            [e for e in ledger if e.key not in unmet or e.key not in held])


# ---- the brief's checklist ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Item:
    id: str
    section: str
    what: str
    built: bool
    tests: tuple
    issue: int | None


def load_items(path: Path = ITEMS) -> list[Item]:
    path = Path(path)
    data = read_yaml(path, "brief checklist")
    raw = (data or {}).get("items")
    if not isinstance(raw, list) or not raw:
        raise ChimlaError(f"brief checklist {path} needs an 'items' list")
    out, ids = [], set()
    for i, r in enumerate(raw, 1):
        if not isinstance(r, dict) or not {"id", "section", "what"} <= set(r):
            raise ChimlaError(f"brief checklist {path} item {i} needs id, section and what")
        if r["id"] in ids:
            raise ChimlaError(f"brief checklist {path}: item id '{r['id']}' twice")
        ids.add(r["id"])
        built = bool(r.get("built", True))
        tests = tuple(r.get("tests") or ())
        if built and not tests:
            raise ChimlaError(f"brief checklist {path}: item '{r['id']}' is built but names no test that proves it")
        out.append(Item(r["id"], str(r["section"]), str(r["what"]), built, tests, r.get("issue")))
    return out


def junit_outcomes(path: Path = JUNIT) -> dict | None:
    """node id -> 'passed' | 'failed' | 'skipped' from pytest's JUnit XML; None when there is no report."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError:
        raise ChimlaError(f"unreadable test report {path}") from None
    out = {}
    for tc in root.iter("testcase"):
        cls, name = tc.get("classname", ""), tc.get("name", "")
        node = cls.replace(".", "/") + ".py::" + name
        kinds = {c.tag for c in tc}
        out[node] = ("failed" if kinds & {"failure", "error"} else "skipped" if "skipped" in kinds else "passed")
    return out


def item_status(item: Item, outcomes: dict | None) -> str:
    """'' when met; otherwise why not."""
    if not item.built:
        return "not built"
    if outcomes is None:
        return "not verified: no test report (run make test)"
    bad = []
    for t in item.tests:
        hits = {k: v for k, v in outcomes.items() if k == t or k.startswith(t + "[")}
        if not hits:
            bad.append(f"{t} did not run")
        else:
            bad += [f"{k} {v}" for k, v in sorted(hits.items()) if v != "passed"]
    return "; ".join(bad)


# ---- the printed list -----------------------------------------------------------------------------------------

def _fmt(x) -> str:
    return "—" if x is None else (f"{x}" if not math.isfinite(x) else f"{x:.4g}")


def lines(spec: Spec, figures: list[Figure], ledger: list[Entry], items: list[Item], outcomes) -> list[str]:
    by_key = {e.key: e for e in ledger}
    out = []
    for f in figures:
        if met(spec, f):
            continue
        row = spec.rows[f.row]
        if f.value is None:
            why = "" if f.why == "not measured" else f": {f.why}"
            out.append(f"figure  {f.rival:10s} {f.view:9s} {f.condition:27s} {f.row:8s} not measured{why}")
            continue
        dist = (f.value - row.limit) if row.sense == "max" else (row.limit - f.value)
        e = by_key.get(f.key)
        tail = ("" if e is None else f"; issue {e.issue}" if e.issue and not e.out_of_reach else "")
        if e and e.out_of_reach:
            tail = (f"; OUT OF REACH ({e.out_of_reach['analysis']}; attempts: "
                    f"{', '.join(map(str, e.out_of_reach['attempts']))})")
        if e is None:
            tail = "; NOT IN spec/unmet.yaml"
        fig = (f"{_fmt(f.value)} {row.unit}, limit {row.limit_text()} (brief {row.brief_limit:g}), beyond by "
               f"{_fmt(dist)}" if math.isfinite(f.value) else
               f"{_fmt(f.value)}: no valid figure (no decision, or none in the window), limit {row.limit_text()} "
               f"(brief {row.brief_limit:g})")
        out.append(f"figure  {f.rival:10s} {f.view:9s} {f.condition:27s} {f.row:8s} {fig}{tail}")
    held = {f.key for f in figures if f.held}
    unmet_keys = {f.key for f in figures if f.held and not met(spec, f)}
    for e in ledger:
        if e.key not in held or e.key not in unmet_keys:
            state = "not held by CI" if e.key not in held else "now met"
            out.append(f"ledger  {e.rival:10s} {e.view:9s} {e.condition:27s} {e.row:8s} listed in spec/unmet.yaml "
                       f"but {state}: remove it")
    if outcomes is None and any(it.built for it in items):
        out.append(f"brief   {sum(it.built for it in items)} built items not verified: no test report {JUNIT.name} "
                   "(run make test)")
    for it in items:
        if outcomes is None and it.built:
            continue
        why = item_status(it, outcomes)
        if why:
            out.append(f"brief   {it.id:32s} {why}" + (f"; issue {it.issue}" if it.issue else "") + f" ({it.what})")
    return out


def run(spec: Spec, junit: Path | None = None, ledger_path: Path | None = None,
        items_path: Path | None = None) -> list[str]:
    ledger, items = load_ledger(ledger_path or LEDGER), load_items(items_path or ITEMS)
    junit = junit or JUNIT
    return lines(spec, from_store(spec), ledger, items, junit_outcomes(junit))
