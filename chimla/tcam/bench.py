"""The transistor-level write-then-search bench: one transient, one ngspice process per pattern.

Each operation takes one strobe period T (10 ns at 100 MHz). Fractions of T:

    write : data set 0.05, RSEL 0.10-0.80, WE 0.20-0.70; ML held precharged, SE low
    search: PREB low 0-0.25 (precharge; SL/SLB low since SE is low), key set 0.05, SE 0.30-0.95 (search),
            CLK rises 0.50 (strobe: the SA evaluates), outputs read at 0.98, CLK falls at 1.0 (SA reset)

CLK runs free at 100 MHz through the writes too, as it would on a chip.
"""
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import netlist, pdk
from ..errors import ChimlaError
from ..ngspice import run_many
from . import array
from .pattern import Op, mismatches, stored_after

T_EDGE = 50e-12
F = dict(data=0.05, rsel=(0.10, 0.80), we=(0.20, 0.70), pre_end=0.25, se=(0.30, 0.95), clk=0.50, read=0.98)


@dataclass
class Setup:
    rows: int
    cols: int
    sa: str
    corner: str = "tt"
    temp: float = 27.0
    vdd: float = 1.8
    vref: float = 0.8                   # the bench pin's voltage, used only when vref_gen is False
    period: float = 10e-9
    c_load: float = 2e-15
    netlist_file: str | None = None     # an extracted netlist holding chimla_tcam_<r>x<c> with the same pins
    short: tuple | None = None          # (row, col): plant ML<row>-SL<col> short
    vref_gen: bool = True               # VREF from the on-array generator; False: a bench pin at `vref`
    t_max: float = 200e-12             # against 50 ps: same decisions, ML within 12 mV, energy within 3 %, half the time

    @property
    def tag(self) -> str:
        return f"{self.corner}_{self.temp:g}C_{self.vdd:g}V"


@dataclass
class Result:
    setup: Setup
    searches: list = field(default_factory=list)     # one dict per search
    failures: list = field(default_factory=list)     # one line per wrong or unresolved row
    energy_j: list = field(default_factory=list)     # per search cycle, all sources
    wall_s: float = 0.0

    @property
    def passed(self) -> bool:
        return not self.failures


def _pwl(levels: list[tuple[float, int]], vdd: float) -> str:
    """Piecewise-linear text for a digital signal given (time, level) changes; level 0/1, starts at 0."""
    pts, cur = [(0.0, 0.0)], 0
    for t, lv in sorted(levels):
        if lv == cur:
            continue
        pts += [(t, cur * vdd), (t + T_EDGE, lv * vdd)]
        cur = lv
    return " ".join(f"{t * 1e12:.2f}p {v:g}" for t, v in pts)


def schedule(ops: list[Op], s: Setup) -> dict[str, list]:
    """The (time, level) changes of every control source of the array."""
    T = s.period
    ev = {n: [] for n in ["PREB", "SE", "WE"] + [f"RSEL{r}" for r in range(s.rows)]
          + [f"{p}_{c}" for c in range(s.cols) for p in ("S1", "S0", "W1", "W0")]}
    for k, op in enumerate(ops):
        t0 = k * T
        if op.kind == "write":
            ev["PREB"].append((t0, 0))
            ev["WE"] += [(t0 + F["we"][0] * T, 1), (t0 + F["we"][1] * T, 0)]
            ev[f"RSEL{op.row}"] += [(t0 + F["rsel"][0] * T, 1), (t0 + F["rsel"][1] * T, 0)]
            for c, ch in enumerate(op.word):
                ev[f"W1_{c}"].append((t0 + F["data"] * T, int(ch == "1")))
                ev[f"W0_{c}"].append((t0 + F["data"] * T, int(ch == "0")))
        else:
            ev["PREB"] += [(t0, 0), (t0 + F["pre_end"] * T, 1)]
            ev["SE"] += [(t0 + F["se"][0] * T, 1), (t0 + F["se"][1] * T, 0)]
            for c, ch in enumerate(op.word):
                ev[f"S1_{c}"].append((t0 + F["data"] * T, int(ch == "1")))
                ev[f"S0_{c}"].append((t0 + F["data"] * T, int(ch == "0")))
    # one idle precharge cycle at the end, so the last search's ML restore is paid inside the run
    ev["PREB"].append((len(ops) * T, 0))
    return ev


def ml_net(s: Setup, r: int) -> str:
    return f"SL{s.short[1]}" if s.short and s.short[0] == r else f"ML{r}"


def build(ops: list[Op], s: Setup) -> tuple[str, list[str]]:
    """(deck, probe names) for one pattern."""
    cell = array.cell_name(s.rows, s.cols)
    if s.netlist_file:
        path = Path(s.netlist_file)
        if not path.is_file():
            raise ChimlaError(f"array netlist not found: {path}")
        text = path.read_text()
        ports = array.ports_in_file_order(text, s.rows, s.cols, str(path))
    else:
        text = array.array_netlist(s.rows, s.cols, s.sa, vref_gen=s.vref_gen)
        ports = array.pins(s.rows, s.cols)
    if s.short:
        text = array.plant_ml_sl_short(text, s.rows, s.cols, *s.short)
    ev = schedule(ops, s)
    T = s.period
    sources = [(n, _pwl(e, s.vdd)) for n, e in ev.items()]
    # MLs are internal nets: probed by hierarchical name, only when the netlist names them (extraction may not)
    low = text.lower()
    mls = [f"v(xarr.{ml_net(s, r).lower()})" for r in range(s.rows)
           if f" {ml_net(s, r).lower()} " in low or f" {ml_net(s, r).lower()}\n" in low]
    if len(mls) != s.rows:
        mls = []
    probes = (["v(clk)"] + [f"v(match{r})" for r in range(s.rows)]
              + [f"v(miss{r})" for r in range(s.rows)] + mls
              + ["v(vref)", "i(VDD)", "i(VCLK)"] + ([] if s.vref_gen else ["i(VVREF)"]) + [f"i(V{n})" for n in ev] + [f"v({n})" for n in ev])
    deck = netlist.render(
        "tcam_bench.cir.j2", title=f"{cell} with {s.sa}, {len(ops)} operations, {s.tag}", lib=pdk.model_lib(),
        corner=s.corner, temp=s.temp, array=text, pins=ports, cell=cell, vdd=s.vdd,
        vref=s.vref, vref_gen=s.vref_gen, t_clk=F["clk"] * T, t_edge=T_EDGE, t_high=T / 2 - T_EDGE, period=T, sources=sources,
        rows=s.rows, c_load=s.c_load, t_step=10e-12, t_stop=(len(ops) + 1) * T, t_max=s.t_max, probes=probes)
    return deck, probes


def run(patterns: list[tuple[str, list[Op]]], s: Setup, progress=None) -> list[Result]:
    """Simulate each (name, ops) in its own ngspice process (in parallel) and check every search."""
    jobs = []
    for name, ops in patterns:
        deck, probes = build(ops, s)
        jobs.append((deck, f"tcam_{s.rows}x{s.cols}_{s.sa}_{name}_{s.tag}" + (f"_short{s.short[0]}_{s.short[1]}"
                                                                                    if s.short else "")))
    outs = run_many(jobs, progress=progress)
    results = []
    for (name, ops), (_, folder) in zip(patterns, outs):
        results.append(analyse(ops, s, folder))
    return results


def _load(folder: Path) -> dict:
    path = folder / "tcam.txt"
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {h.lower(): data[:, j] for j, h in enumerate(head)}


def _at(t, y, when):
    return float(np.interp(when, t, y))


def _cross_after(t, y, level, t_from, t_to, falling=True) -> float:
    m = (t >= t_from) & (t <= t_to)
    tt, yy = t[m], y[m]
    hit = (yy <= level) if falling else (yy >= level)
    idx = np.nonzero(hit)[0]
    if len(idx) == 0:
        return float("nan")
    i = idx[0]
    if i == 0:
        return float(tt[0])
    return float(tt[i - 1] + (level - yy[i - 1]) * (tt[i] - tt[i - 1]) / (yy[i] - yy[i - 1]))


def analyse(ops: list[Op], s: Setup, folder: Path) -> Result:
    w = _load(folder)
    t = w["time"]
    T, vdd = s.period, s.vdd
    res = Result(setup=s, wall_s=float((folder / "wall_s").read_text()))
    stored_at = stored_after(ops, s.rows)
    srcs = [k for k in w if k.startswith("i(")]
    # power delivered by every bench source: p = -v*i (ngspice's source current flows into the + node)
    p = -vdd * w["i(vdd)"] - w["v(clk)"] * w["i(vclk)"]
    if "i(vvref)" in w:
        p = p - w["v(vref)"] * w["i(vvref)"]
    for k in srcs:
        n = k[2:-1]
        if n not in ("vdd", "vclk", "vvref"):
            p = p - w[f"v({n[1:]})"] * w[k]
    si = 0
    for k, op in enumerate(ops):
        if op.kind != "search":
            continue
        t0 = k * T
        stored = stored_at[si]
        si += 1
        t_strobe = t0 + F["clk"] * T
        t_read = t0 + F["read"] * T
        t_se = t0 + F["se"][0] * T + T_EDGE / 2
        vref = _at(t, w["v(vref)"], t_strobe)
        rec = dict(line=op.line, key=op.word, expected=op.expected, got="", rows=[], vref=vref)
        for r in range(s.rows):
            d = _at(t, w[f"v(match{r})"], t_read) - _at(t, w[f"v(miss{r})"], t_read)
            got = "1" if d > vdd / 2 else ("0" if d < -vdd / 2 else "?")
            rec["got"] += got
            row = dict(row=r, got=got, expected=op.expected[r],
                       n_mis=None if stored[r] is None else mismatches(stored[r], op.word))
            if f"v(xarr.{ml_net(s, r).lower()})" in w:
                ml = w[f"v(xarr.{ml_net(s, r).lower()})"]
                row["v_ml"] = _at(t, ml, t_strobe)
                if row["n_mis"] == 0:
                    row["margin"] = row["v_ml"] - vref
                elif row["n_mis"] == 1:
                    row["margin"] = vref - row["v_ml"]
                # the SA's kickback lands on ML after the strobe edge; a match row must stay above VREF through it
                ev_win = (t >= t_strobe) & (t <= t_read)
                row["v_ml_eval_min"] = float(np.min(ml[ev_win]))
                if row["n_mis"]:
                    row["t_ml"] = _cross_after(t, ml, vref, t_se, t_strobe + T / 2) - t_se
            row["t_clkq"] = _cross_after(t, np.abs(w[f"v(match{r})"] - w[f"v(miss{r})"]), vdd / 2,
                                         t_strobe + T_EDGE / 2, t0 + T, falling=False) - (t_strobe + T_EDGE / 2)
            rec["rows"].append(row)
            if op.expected[r] != "-" and got != op.expected[r]:
                res.failures.append(f"line {op.line}: search {op.word} row {r}: expected "
                                    f"{'match' if op.expected[r] == '1' else 'miss'}, got "
                                    f"{ {'1': 'match', '0': 'miss', '?': 'unresolved'}[got] }")
        m = (t >= t0 + F["pre_end"] * T) & (t <= t0 + (1 + F["pre_end"]) * T)
        res.energy_j.append(float(np.trapezoid(p[m], t[m])))
        res.searches.append(rec)
    return res


@dataclass
class Figures:
    v_match_min: float | None
    v_mis1_max: float | None
    margin_v: float | None
    sigma_v: float
    vref_window: tuple | None
    e_bit_j: float
    t_ml_s: float | None
    t_clkq_s: float
    ml_probed: bool = True
    v_match_eval_min: float | None = None   # lowest match-row ML from strobe to read (after kickback)
    vref_range: tuple = (0.0, 0.0)          # VREF at the strobes (a bench pin, or the on-array generator)


def figures(results: list[Result], sigma_os: float, sigma_n: float) -> Figures:
    """Margin = min(V_ML,match - VREF, VREF - V_ML,1-mismatch) at the strobe over every checked row."""
    s = results[0].setup
    match, mis1, tml, tcq, e, match_eval, margins, vrefs = [], [], [], [], [], [], [], []
    probed = all("v_ml" in row for res in results for rec in res.searches for row in rec["rows"])
    for res in results:
        e += res.energy_j
        for rec in res.searches:
            vrefs.append(rec["vref"])
            for row in rec["rows"]:
                if row["expected"] == "-":
                    continue
                if "margin" in row:
                    margins.append(row["margin"])
                if "v_ml" in row:
                    if row["n_mis"] == 0:
                        match.append(row["v_ml"])
                        match_eval.append(row["v_ml_eval_min"])
                    elif row["n_mis"] == 1:
                        mis1.append(row["v_ml"])
                if row.get("t_ml") is not None and row["n_mis"] == 1:
                    tml.append(row["t_ml"])
                tcq.append(row["t_clkq"])
    sigma = float(np.hypot(sigma_os, sigma_n))
    vm = min(match) if match else None
    v1 = max(mis1) if mis1 else None
    window = (v1 + 3 * sigma, vm - 3 * sigma) if vm is not None and v1 is not None else None
    # min() keeps or drops a NaN depending on where it sits in the list; a row whose margin is NaN (a waveform
    # that could not be read) makes the whole margin NaN, which the report then fails
    worst = (float("nan") if any(np.isnan(margins)) else min(margins)) if margins else None
    return Figures(vm, v1, worst, sigma, window,
                   float(np.mean(e)) / (s.rows * s.cols), max(tml) if tml else None, float(np.nanmax(tcq)), probed,
                   min(match_eval) if match_eval else None, (min(vrefs), max(vrefs)))
