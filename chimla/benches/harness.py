"""The transient harness every bench shares: one clock cycle of evaluate + reset with a floating 50 fF ML.

Timing (100 MHz strobe): the ML switch opens at t_open, CLK rises at t_eval (evaluate), falls at
t_eval + T/2 (reset) and the run ends one full period after t_eval so the reset energy is counted.
"""
import hashlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import netlist, pdk
from ..ngspice import run_many
from ..spec import Spec

T_EDGE = 50e-12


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


def timing(spec: Spec) -> dict:
    period = 1.0 / float(spec.conditions["f_strobe_hz"])
    t_eval = 3e-9
    return dict(period=period, t_eval=t_eval, t_open=t_eval - 0.1e-9, t_edge=T_EDGE,
                t_high=period / 2 - T_EDGE, t_stop=t_eval + period, t_step=5e-12)


def deck(topology: str, devices: dict, spec: Spec, cond: Conditions, cases: list[Case],
         title: str, extra: str = "", cell: str | None = None, template: str = "bench_tran.cir.j2",
         lib_section: str | None = None, **more) -> str:
    """A bench deck: the cell (schematic, or `cell` text such as an extracted netlist) in the shared harness."""
    c = spec.conditions
    return netlist.render(
        template, title=title, lib=pdk.model_lib(), corner=lib_section or cond.corner, temp=cond.temp,
        cell=cell if cell is not None else netlist.cell_netlist(topology, devices), topology=topology,
        vdd=cond.vdd, vref=c["vref_v"], c_ml=c["c_ml_f"], c_load=c["c_load_f"], extra=extra,
        cases=cases, **{**timing(spec), **more})


def view_tag(cell: str | None) -> str:
    """A run-folder tag for the cell simulated: 'sch' for the schematic from the sizes, else a hash of the text
    given (an extracted or a faulted netlist), so two views of one rival and corner never share a name."""
    return "sch" if cell is None else "cell" + hashlib.sha1(cell.encode()).hexdigest()[:8]


def load_waves(folder: Path, cases: list[Case], tim: dict) -> list[Wave]:
    waves = []
    for k, case in enumerate(cases):
        data = np.loadtxt(folder / f"case{k}.txt", skiprows=1)
        waves.append(Wave(*(data[:, j] for j in range(8)), case=case, timing=tim))
    return waves


def simulate(jobs: list[tuple[str, list[Case]]], spec: Spec, names: list[str], progress=None) -> list[list[Wave]]:
    """jobs: (deck, cases) per ngspice process; returns the waves of each process."""
    outs = run_many([(d, n) for (d, _), n in zip(jobs, names)], progress=progress)
    tim = timing(spec)
    return [load_waves(folder, cases, tim) for (_, folder), (_, cases) in zip(outs, jobs)]


# ---- measurements on one cycle -------------------------------------------------------------------

def decision(w: Wave) -> int:
    """+1 when OUTP ends above OUTN at the end of evaluation, -1 below, 0 when unresolved."""
    tim = w.timing
    k = np.searchsorted(w.t, tim["t_eval"] + tim["period"] / 2 - 0.1e-9)
    d = w.outp[k] - w.outn[k]
    vdd = np.max(w.clk)
    return 0 if abs(d) < vdd / 2 else (1 if d > 0 else -1)


def clk_q_delay(w: Wave) -> float:
    """CLK 50 % to |OUTP-OUTN| = VDD/2, in s; nan when the latch never resolves."""
    vdd = np.max(w.clk)
    t_clk = _cross(w.t, w.clk, vdd / 2, w.timing["t_eval"] - 1e-10)
    t_q = _cross(w.t, np.abs(w.outp - w.outn), vdd / 2, w.timing["t_eval"])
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


def _cross(t, y, level, t_from) -> float:
    m = t >= t_from
    tt, yy = t[m], y[m]
    above = yy >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if len(idx) == 0:
        return float("nan")
    i = idx[0]
    return float(tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))
