"""The transient harness every bench shares: the cell strobed periodically with a floating 50 fF ML.

Periodic operation (the spec's 100 MHz strobe, 50 % duty): CLK rises at t_eval + k·T for k = 0 … strobes-1.
The ML is precharged through the bench switch in every reset and floats from t_open (100 ps before each CLK
rise) until the next reset has begun, as in the array. Two strobes of each run are measured:

* first: strobe 0, from the DC operating point with CLK low: the first search after the array sat idle;
* steady: the last strobe, after warm-up strobes at the same ΔVin, once the pre-strobe voltages of the cell's
  own nodes (tail, pre-amp outputs, compensator and Ctail nodes, the ML) repeat from one strobe to the next
  within SETTLE_V. The count starts at STROBES[0] and grows through STROBES until they do (counted, not timed);
  a run that never settles keeps its steady figures out (reported as not settled, which fails the row).

A row's figure is the worse of the two; both stay in the record. The run ends one period after the last CLK
rise, so the last strobe's reset energy is counted.
"""
import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import netlist, pdk
from ..ngspice import run_many
from ..spec import Spec

T_EDGE = 50e-12
MODES = ("first", "steady")
# 3 strobes: the first, one warm-up, the steady one; settled when the last two pre-strobe states agree
STROBES = (3, 5, 9)
# 2 mV: the trip moves ~0.02 mV per mV of pre-strobe tail (StrongARM tt: tail 0.588 V before the first strobe,
# 0.285 V in steady state, trip -1.7 against -7.9 mV), so 2 mV on a node is ~0.04 mV of trip, under the offset
# bench's 0.2 mV step. A floating node recharged by leakage alone (the double tail's SPP with a one-mismatch ML
# at ~0 V: 1.3 mV a strobe for 9 strobes) settles too slowly for 1 mV and moves no decision.
SETTLE_V = 2e-3
_BASE = ("clk", "inp", "inn", "outp", "outn", "i_vdd", "i_clk")


@dataclass
class Conditions:
    corner: str = "tt"
    temp: float = 27.0
    vdd: float = 1.8

    @property
    def tag(self) -> str:
        return f"{self.corner}_{self.temp:g}C_{self.vdd:g}V"


@dataclass
class Case:
    vml: float                     # ML precharge value (INP)
    vref: float                    # INN
    label: str = ""


@dataclass
class Wave:
    """One measured strobe: the whole run's arrays, with `timing['t_eval']` at that strobe's CLK rise."""
    t: np.ndarray
    clk: np.ndarray
    inp: np.ndarray
    inn: np.ndarray
    outp: np.ndarray
    outn: np.ndarray
    i_vdd: np.ndarray
    i_clk: np.ndarray
    case: Case = None
    timing: dict = field(default_factory=dict)


@dataclass
class Periodic:
    """One case strobed periodically: its first and its steady strobe, and the evidence of steady state."""
    case: Case
    first: Wave
    steady: Wave
    strobes: int
    settle_v: float                 # max |Δv| of the state nodes between the last two pre-strobe instants
    pre: dict                       # mode -> {node: pre-strobe voltage}

    @property
    def settled(self) -> bool:
        return self.settle_v <= SETTLE_V

    def wave(self, mode: str) -> Wave:
        return self.first if mode == "first" else self.steady


def timing(spec: Spec, strobes: int = 1) -> dict:
    period = 1.0 / float(spec.conditions["f_strobe_hz"])
    t_eval = 3e-9
    return dict(period=period, t_eval=t_eval, t_open=t_eval - 0.1e-9, t_edge=T_EDGE,
                t_high=period / 2 - T_EDGE, t_stop=t_eval + strobes * period, t_step=5e-12, strobes=strobes)


def state_nodes(topology: str, devices: dict, cell: str | None) -> list[str]:
    """The cell's own nets whose pre-strobe voltage is its memory: every internal net of the schematic's
    chimla_<topology> (Magic keeps those names as labels in the extracted netlist; one it lost is skipped)."""
    text = netlist.cell_netlist(topology, devices)
    body = re.search(rf"^\.subckt chimla_{topology} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    ports = set(body.group(1).split())
    nets = []
    for line in body.group(2).splitlines():
        if not line.startswith("X"):
            continue
        for tok in line.split()[1:]:
            if "=" in tok or tok.startswith(("sky130", "chimla")):
                break
            if tok not in ports and tok not in nets:
                nets.append(tok)
    if cell is not None:
        nets = [n for n in nets if re.search(rf"^\S+\s.*\b{re.escape(n)}(\.[nt]\d+)?\b", cell, re.M)]
    return ["INP"] + nets


def deck(topology: str, devices: dict, spec: Spec, cond: Conditions, cases: list[Case],
         title: str, extra: str = "", cell: str | None = None, template: str = "bench_tran.cir.j2",
         lib_section: str | None = None, strobes: int = 1, **more) -> str:
    """A bench deck: the cell (schematic, or `cell` text such as an extracted netlist) in the shared harness."""
    c = spec.conditions
    states = [f"v(xdut.{n.lower()})" if n != "INP" else "v(inp)" for n in state_nodes(topology, devices, cell)]
    return netlist.render(
        template, title=title, lib=pdk.model_lib(), corner=lib_section or cond.corner, temp=cond.temp,
        cell=cell if cell is not None else netlist.cell_netlist(topology, devices), topology=topology,
        vdd=cond.vdd, vref=c["vref_v"], c_ml=c["c_ml_f"], c_load=c["c_load_f"], extra=extra,
        cases=cases, states=" ".join(states), **{**timing(spec, strobes), **more})


def view_tag(cell: str | None) -> str:
    """A run-folder tag for the cell simulated: 'sch' for the schematic from the sizes, else a hash of the text
    given (an extracted or a faulted netlist), so two views of one rival and corner never share a name."""
    return "sch" if cell is None else "cell" + hashlib.sha1(cell.encode()).hexdigest()[:8]


def load_waves(folder: Path, cases: list[Case], tim: dict) -> list[Wave]:
    return [_periodic(np.loadtxt(folder / f"case{k}.txt", skiprows=1), case, tim).first
            for k, case in enumerate(cases)]


def _periodic(data: np.ndarray, case: Case, tim: dict) -> Periodic:
    cols = [data[:, j] for j in range(8)]
    n = tim["strobes"]
    t_k = [tim["t_eval"] + k * tim["period"] for k in range(n)]
    waves = {m: Wave(*cols, case=case, timing={**tim, "t_eval": t_k[0 if m == "first" else n - 1]})
             for m in MODES}
    states = data[:, 8:]
    pre = [np.array([np.interp(t, data[:, 0], s) for s in states.T]) for t in t_k]
    settle = float(np.max(np.abs(pre[-1] - pre[-2]))) if n >= 2 and states.shape[1] else float("inf")
    return Periodic(case, waves["first"], waves["steady"], n, settle,
                    {"first": pre[0].tolist(), "steady": pre[-1].tolist()})


def simulate(jobs: list[tuple], spec: Spec, names: list[str], progress=None) -> list[list[Periodic]]:
    """jobs: (make_deck(strobes) -> text, cases) per ngspice process; every case strobed until it settles
    (the counts of STROBES in turn, only the processes with an unsettled case again); returns the runs of each
    process with the count that settled them (or the last count tried)."""
    out: list = [None] * len(jobs)
    todo = list(range(len(jobs)))
    for n in STROBES:
        tim = timing(spec, n)
        res = run_many([(jobs[i][0](n), f"{names[i]}_s{n}") for i in todo], progress=progress)
        again = []
        for i, (_, folder) in zip(todo, res):
            runs = [_periodic(np.loadtxt(folder / f"case{k}.txt", skiprows=1), case, tim)
                    for k, case in enumerate(jobs[i][1])]
            out[i] = runs
            if not all(r.settled for r in runs):
                again.append(i)
        todo = again
        if not todo:
            break
    return out


# ---- measurements on one strobe ------------------------------------------------------------------

def decision(w: Wave) -> int:
    """+1 when OUTP ends above OUTN at the end of evaluation, -1 below, 0 when unresolved."""
    tim = w.timing
    k = np.searchsorted(w.t, tim["t_eval"] + tim["period"] / 2 - 0.1e-9)
    d = w.outp[k] - w.outn[k]
    vdd = np.max(w.clk)
    return 0 if abs(d) < vdd / 2 else (1 if d > 0 else -1)


def clk_q_delay(w: Wave) -> float:
    """CLK 50 % to |OUTP-OUTN| = VDD/2, in s; nan when the latch never resolves inside this strobe."""
    vdd = np.max(w.clk)
    t0 = w.timing["t_eval"]
    t_clk = _cross(w.t, w.clk, vdd / 2, t0 - 1e-10)
    t_q = _cross(w.t, np.abs(w.outp - w.outn), vdd / 2, t0)
    if not t_q < t0 + w.timing["period"] / 2:
        return float("nan")
    return t_q - t_clk


def energy(w: Wave, vdd: float) -> float:
    """Energy from VDD plus the clock input's share over one full cycle from the CLK edge, in J.

    The clock input is charged as a CMOS driver would do it: the charge it sources while CLK rises, drawn
    from VDD (C·VDD²); an ideal source would be credited half of it back on the falling edge.
    """
    tim = w.timing
    m = (w.t >= tim["t_eval"]) & (w.t <= tim["t_eval"] + tim["period"])
    e_vdd = -vdd * np.trapezoid(w.i_vdd[m], w.t[m])
    q_clk = np.trapezoid(np.clip(-w.i_clk[m], 0, None), w.t[m])    # source current is negative into the cell
    return e_vdd + vdd * q_clk


def kickback(w: Wave) -> float:
    """Peak |ΔV| of the floating ML from its value at the CLK edge to the end of evaluation, in V."""
    tim = w.timing
    k0 = np.searchsorted(w.t, tim["t_eval"])
    m = (w.t >= tim["t_eval"]) & (w.t <= tim["t_eval"] + tim["period"] / 2)
    return float(np.max(np.abs(w.inp[m] - w.inp[k0])))


def worse(values: dict, sense: str = "max") -> float:
    """The row's figure from {mode: value}: the larger (max rows) or smaller (min rows); a NaN in either
    mode (no decision, not settled) makes the figure fail as inf / -inf."""
    v = [values[m] for m in MODES]
    if any(not np.isfinite(x) and np.isnan(x) for x in v):
        return float("inf") if sense == "max" else float("-inf")
    return max(v) if sense == "max" else min(v)


def _cross(t, y, level, t_from) -> float:
    m = t >= t_from
    tt, yy = t[m], y[m]
    above = yy >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if len(idx) == 0:
        return float("nan")
    i = idx[0]
    return float(tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))
