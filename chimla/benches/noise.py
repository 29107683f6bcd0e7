"""Noise bench: the comparator's own input-referred noise, the lead paper's way (ΔVin sweep, Gaussian CDF fit).

Why device-noise sources, and how they are sized
------------------------------------------------
ngspice transients carry no device noise (shared/notes/noise-method.md): only independent `trnoise` sources do.
Injecting one trnoise source at the input would only show the fit recovers what was injected. So each MOSFET
that carries signal current gets its own noise current across its channel, driven by the instantaneous operating
point, because in a dynamic comparator the pair sweeps from strong to weak inversion inside one decision (most
strongly in the dynamic-bias pre-amp) and a source frozen at one bias would be wrong there.

* Form: a B-source across drain and source, i_n = u(t)·sqrt(S_i(Id)/(2·NT)), u a unit `trnoise(1 NT 0 0)`
  voltage (one-sided PSD 2·NT V²/Hz), Id sensed by a 0 V source in series with the drain. The B-source sits
  between the outer drain node and the source, so the sense source reads the device current only. The sensed
  current is low-passed (τ = 10 ps) before S_i is taken from it: the drain current also holds the displacement
  current of the drain's own capacitance, which the noise current drives, and without a state in that path
  ngspice stopped on "Timestep too small" (every attempt on the StrongARM at VCM 0.85 V, trouble with the
  sense branch of M2; about one attempt in two on the extracted StrongARM at ss/125/1.62), see
  noise_sources.spice.j2.
* S_i(Id): the textbook limits are 2q·Id (weak inversion) and 4kT·γ·gm (strong); the blend used here is the
  kit's own. Per device geometry, corner and temperature one small ngspice run (`noise_cal.cir.j2`, cached)
  sweeps the gate in saturation and reads the `.noise` channel term (BSIM4 tnoimod=1) against Id; the
  B-source evaluates S = exp(pwl(ln|Id|, table)), extended as S ∝ Id below the lowest point. Why not a
  formula: at tt/27 °C the kit gives 1.7-2.2 × 2q·Id for an nfet in weak inversion but only 0.36 × 2q·Id for a
  pfet, and γ ≈ 1.4-2.2 in strong inversion, with velocity saturation flattening the short devices; a two-
  parameter blend missed the pfets by up to 50 %. The table is exact at the calibration bias (|Vds| = VDD/2,
  Vbs = 0); away from it (body effect, triode) the static check below measures what is left.
* Not modelled, on purpose: flicker noise (1/f below the ~1 MHz record length looks like offset, and the
  kit's 1/f term is < 5 % of the thermal one above 1 GHz where a 1 ns decision lives; the static check
  reports the in-band flicker share); gate and series-resistance noise (< 5 % of the channel term in the kit);
  thermal noise of a device in triode with no current (a source proportional to Id gives zero there: reset-
  switch kT/C on the pre-amp nodes is thus under-counted; hand analysis in sizing.py puts it at ~10-20 % of σ).
* Which devices: every MOSFET of the cell except the kickback compensators (drain = source: no channel) and the
  CLK/CLKB/KD inverters (their noise is clock jitter, common to both halves). `only=` narrows the set.

Why the cell is not edited
--------------------------
The signed-off templates are left byte-identical (LVS and tests/test_size.py read them). The bench copy is the
rendered cell with each selected `X... sky130_fd_pr__[np]fet_01v8` line given a drain sense node and followed by
`noise_sources.spice.j2`: a text transform of the bench copy only, so no template carries a noise flag that
could leak into a signed-off netlist. All added elements are ideal and bench-only.

Static check (static_check): the double-tail cell with CLK held at the DC level where DIN sits at 1.2 V is a
live differential pre-amp (pair, tail, PMOS loads in saturation). `.noise` gives the summed channel-thermal
PSD of the modelled devices at v(DIN,DIP); the transient of the same circuit with the sources on gives a PSD
(Welch); both are integrated over the same band, the `.noise` one weighted by sinc⁴(f·NT), the spectrum of the
linearly interpolated trnoise samples.

Noise sweep (measure): two ngspice processes in a row.
1. `noise_trip.cir.j2`, the plain cell (no sources, so no trnoise breakpoints: fast): bisection on ΔVin for
   the noiseless trip point in the periodic regime (two strobes at the same ΔVin, the second read). The first
   strobe after a DC operating point is not representative: the reset is incomplete even at 10 ns (the pair's
   tail node recharges in weak inversion), and the trip moves by several mV between a DC start, 3 ns and 10 ns.
2. `noise_tran.cir.j2`, the bench copy with the sources: one long transient of many strobes; the ML precharge
   source steps to the next ΔVin of a schedule in the middle of each reset (the ML switch re-closes in every
   reset), so the ΔVin points are interleaved strobe by strobe and share one periodic history. A noiseless test
   with the previous strobe at ±20 mV moved the trip by < 0.03 mV in all three rivals, so the interleaving adds
   no memory error. The first N_WARM strobes are dropped; the outputs are sampled just before each reset edge.
scipy fits a Gaussian CDF to the decision counts (OUTP high) against ΔVin = V(ML) - V(VREF) by binomial likelihood:
σ is the input-referred noise, the fitted mean the residual offset in the bench's periodic regime.

Seeds: ngspice 45 draws the trnoise samples from a stream that neither `setseed`, `.option seed` nor `set
rndseed` (tried in .spiceinit, before and after `reset`) makes repeatable: two runs of the same deck give
different strobes. `seed` is passed to `setseed` and recorded, but a result is reproducible only within its
statistical error, sigma_err_mv (binomial likelihood, Fisher information: eight repeats of the short form on
the double tail at tt read 0.50-0.65 mV at stated errors of 0.06, a spread of 0.05). A σ within MARGINAL
errors of the limit is measured again with EXTRA times the strobes and pooled (_settle), so a verdict near the
limit does not rest on one short run.

Gaps a user should know: noise of devices in triode at zero current (reset switches) is not injected (see
above); `trip_spec_period_mv` (long form) is the noiseless offset at the spec's own 10 ns period.
"""
from __future__ import annotations

import hashlib
import math
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal, special

from .. import netlist, pdk
from ..errors import ChimlaError
from ..ngspice import run, workers
from ..spec import Spec
from . import harness as H

Q = 1.602176634e-19
I0 = 1e-9                       # floor on |Id| inside sqrt(): keeps ln() finite; its noise (18 fA/√Hz) is nil
# The current sense is low-passed (noise_sources.spice.j2 says why): RS turns amperes into volts of order one
# (100 µA -> 1 V) and TAU_SENSE = RS·CNS is the sense's time constant.
RS = 1e4
TAU_SENSE = 10e-12
# Clock devices: the CLK -> CLKB inverter (gate CLK, drain CLKB), and any clocked device between CLKB or KD and
# a clock. MKR (gate VDD, CLK -> KD) is not one of them and keeps its source, which is harmless: it only
# charges KD's compensator. Told by nets, so the rule holds in the extracted netlist too, where Magic numbers
# the devices X0, X1, ... and splits a net into sub-nodes NET.tK / NET.nK.
CLOCK_NETS = {"CLKB", "KD"}
CLOCK_GATES = {"CLK", "CLKB"}
DEV = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__(nfet|pfet)_01v8) W=(\S+) L=(\S+) nf=(\S+)\b.*$")
# Magic's ext2spice card: junction geometry first, then w= and l= in µm, no nf.
DEV_PEX = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__(nfet|pfet)_01v8) .*?\bw=(\S+) l=(\S+)\s*$")
# Short form: evaluation and reset 1.5 ns each instead of the spec's 5 ns, and NT = 20 ps. Every strobe costs
# ~4.6 time points per NT (ngspice cuts the step after each trnoise breakpoint), so period/NT sets the cost:
# ~0.15 s per strobe here. The latch has resolved well inside 1.5 ns (delay <= 1.5 ns is a spec row, and noise
# keeps a strobe off the metastable point). The reset is NOT complete at 3 ns (nor at 10 ns): the trip point
# moves with the period (doubletail tt: -2.1 mV after a DC reset, -7.7 mV at 10 ns, -10.1 mV at 3 ns), so the
# sweep is centred on the trip found in the same periodic regime, points are interleaved strobe by strobe, and
# the residual offset at the spec period is reported apart (trip_spec_period_mv, long form). NT = 20 ps keeps the
# injected noise flat (sinc⁴ > 0.95) to 2.5 GHz, past the pre-amp's ~1/(2·300 ps) noise bandwidth; nt_check
# halves it. The long form runs the spec period with NT = 10 ps. 36 strobes a point (252 in all): σ to ~11 % at
# 0.5 mV (Fisher information of this sweep). 24 were tried for CI time: σ to ~14 %, and the CI run took as long,
# since more σ then fell within two errors of the limit and were pooled over 3x the strobes.
SHORT = dict(n_points=7, n_cycles=36, nt=20e-12, period=3e-9, seed=1, sigma_guess=0.7e-3, spec_trip=False)
LONG = dict(n_points=11, n_cycles=150, nt=10e-12, period=None, seed=1, sigma_guess=0.7e-3)
MAX_UNRESOLVED = 0.05                       # above this share of unresolved strobes σ is reported as inf
# Clock-edge phases against the trnoise grid, one per attempt (fractions of NT, none near 0 or 1). With the
# filtered current sense no retry is needed in the normal case (the record's `attempts` says so); the second and
# third phase are a safety net, not the fix.
PHASES = (0.3137, 0.6421, 0.1789)
N_WARM = 2                                  # strobes dropped at the start: the first follows a DC reset, not a periodic one
SPAN = 2.2                                  # sweep ±SPAN·sigma_guess around the noiseless trip point
MIN_SPAN = 1.5                              # a fit is trusted when the sweep reaches ±MIN_SPAN·σ (7 % .. 93 %)
MARGINAL = 2.0                              # σ closer to the limit than this many errors is measured again ...
EXTRA = 3                                   # ... with this many times the strobes, and the counts pooled
SKIP_SHORT = 1.5                            # CLK-Q at the spec's ΔVin this far beyond the short window: no short run


@dataclass(frozen=True)
class Geom:
    kind: str
    w: float
    l: float
    nf: int

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.kind}_01v8"


@dataclass
class Dev:
    name: str
    subckt: str
    d: str
    g: str
    s: str
    b: str
    geom: Geom
    line: int


def parse_devices(cell: str) -> list[Dev]:
    devs, sub = [], ""
    for i, line in enumerate(cell.splitlines()):
        if line.lower().startswith(".subckt"):
            sub = line.split()[1]
        m = DEV.match(line)
        if m:
            name, d, g, s, b, _, kind, w, l, nf = m.groups()
            devs.append(Dev(name, sub, d, g, s, b, Geom(kind, float(w), float(l), int(nf)), i))
            continue
        m = DEV_PEX.match(line)
        if m:
            name, d, g, s, b, _, kind, w, l = m.groups()
            devs.append(Dev(name, sub, d, g, s, b, Geom(kind, float(w), float(l), 1), i))
    return devs


def _net(node: str) -> str:
    return node.split(".")[0]


def is_noisy(dev: Dev, only=None) -> bool:
    """Devices that get a noise source. Left out: MOS capacitors (d = s), the clock inverters, and the reset
    PMOS switches (gate CLK, one side on VDD). A reset switch is off through evaluation, when the decision is
    made, and carries current only while it recharges its node in reset, which completes; its source there
    adds nothing to σ but makes the step control fragile: the B-source riding on its recharge spike stopped
    ngspice on "Timestep too small" at every clock phase tried (StrongARM, ff/-40 °C/1.98 V)."""
    d, g, s = _net(dev.d), _net(dev.g), _net(dev.s)
    if d == s or ({d, s} & CLOCK_NETS and g in CLOCK_GATES):
        return False
    if dev.geom.kind == "pfet" and g == "CLK" and "VDD" in {d, s}:
        return False
    return only is None or dev.name in only


# ---- calibration of S_i(Id) against the kit's .noise ----------------------------------------------------

_CAL: dict = {}
_CAL_LOCK = threading.Lock()


def calibrate(cond: H.Conditions, geoms: set[Geom]) -> dict[Geom, dict]:
    """a, Ik of S_i = a·2q·Id/(1+Id/Ik)^p per geometry, fitted to the kit's channel thermal noise."""
    with _CAL_LOCK:                               # rivals measured from threads share one calibration run
        return _calibrate(cond, geoms)


def _calibrate(cond, geoms):
    key = lambda g: (cond.corner, cond.temp, cond.vdd, g)
    todo = sorted({g for g in geoms if key(g) not in _CAL}, key=lambda g: (g.kind, g.w, g.l, g.nf))
    if todo:
        vgs = [round(0.25 + 0.05 * k, 3) for k in range(int((cond.vdd - 0.25) / 0.05) + 1)]
        deck = netlist.render("noise_cal.cir.j2", lib=pdk.model_lib(), corner=cond.corner, temp=cond.temp,
                              geoms=todo, vgs=vgs, vds=cond.vdd / 2, f_cal=1e9)
        out, _ = run(deck, f"noise_cal_{cond.tag}_{hashlib.md5(repr(todo).encode()).hexdigest()[:8]}")
        rows = [ln.split()[1:] for ln in out.splitlines() if ln.startswith("CAL ")]
        for i, g in enumerate(todo):
            pts = np.array([[float(r[2]), float(r[3])] for r in rows if int(r[0]) == i])
            pts = pts[pts[:, 0] > 1e-9]
            if len(pts) < 4:
                raise ChimlaError(f"noise calibration of {g} at {cond.tag}: too few conducting points")
            _CAL[key(g)] = _fit_cal(pts[:, 0], pts[:, 1], g)
    return {g: _CAL[key(g)] for g in geoms}


def _fit_cal(idd, th, g) -> dict:
    """A log-log table ln S(ln Id) through the kit's points, extended with S ∝ Id below (weak inversion) and
    with the last slope above, so the B-source never extrapolates blindly."""
    x, y = np.log(idd), np.log(th)
    o = np.argsort(x)
    x, y = x[o], y[o]
    keep = np.concatenate([[True], np.diff(x) > 1e-3])
    x, y = x[keep], y[keep]
    lo = math.log(I0)
    hi = math.log(1e-2)
    slope = (y[-1] - y[-2]) / (x[-1] - x[-2])
    xs = np.concatenate([[lo], x, [hi]])
    ys = np.concatenate([[y[0] - (x[0] - lo)], y, [y[-1] + slope * (hi - x[-1])]])
    wi = th / (2 * Q * idd)
    return dict(x=xs.tolist(), y=ys.tolist(), n=len(x), geom=f"{g.kind} W={g.w} L={g.l} nf={g.nf}",
                weak_ratio_2qid=float(wi[np.argmin(idd)]), top_slope=float(slope))


def S_i(cal: dict, idd):
    """One-sided channel-noise PSD (A²/Hz) of the table at |Id|, as the B-source evaluates it."""
    xi = np.log(np.sqrt(np.asarray(idd) ** 2 + I0 ** 2))
    return np.exp(np.interp(np.clip(xi, cal["x"][0], cal["x"][-1]), cal["x"], cal["y"]))


# ---- the bench copy of the cell -----------------------------------------------------------------------------

def noisy_cell(topology: str, devices: dict, cond: H.Conditions, nt: float = 10e-12, only=None,
               cell: str | None = None) -> tuple[str, list[Dev]]:
    """The rendered cell (or `cell`, e.g. the extracted netlist) with bench-only device-noise sources; the
    signed-off templates are not touched."""
    cell = cell if cell is not None else netlist.cell_netlist(topology, devices)
    devs = [d for d in parse_devices(cell) if is_noisy(d, only)]
    if not devs:
        raise ChimlaError(f"noise bench: no MOSFET of chimla_{topology} matched for noise sources "
                          "(has the cell's device line format changed?)")
    cal = calibrate(cond, {d.geom for d in devs})
    lines = cell.splitlines()
    for dev in devs:
        m = DEV.match(lines[dev.line]) or DEV_PEX.match(lines[dev.line])
        rest = lines[dev.line][len(m.group(1)) + 1 + len(dev.d):]
        c = cal[dev.geom]
        block = netlist.render("noise_sources.spice.j2", n=dev.name, d=dev.d, s=dev.s, nt=nt, i0=I0,
                               rs=RS, tau=TAU_SENSE, lnrs=math.log(RS), pts=list(zip(c["x"], c["y"])),
                               lnk=-math.log(2 * nt)).rstrip("\n")
        lines[dev.line] = f"{dev.name} NSD_{dev.name}{rest}\n{block}"
    return "\n".join(lines) + "\n", devs


def _noise_paths(cell: str, topology: str, devs: list[Dev]) -> list[str]:
    """ngspice names of the modelled devices' channel-noise spectra in a .noise run of XDUT."""
    inst = {}
    sub = ""
    for line in cell.splitlines():
        if line.lower().startswith(".subckt"):
            sub = line.split()[1]
        elif line.startswith("X") and sub == f"chimla_{topology}" and line.split()[-1].startswith("chimla_"):
            inst.setdefault(line.split()[-1], []).append(line.split()[0].lower())
    out = []
    for d in devs:
        prefixes = ["xdut"] if d.subckt == f"chimla_{topology}" else [f"xdut.{x}" for x in inst.get(d.subckt, [])]
        out += [f"onoise.m.{p}.{d.name.lower()}.m{d.geom.model}.id" for p in prefixes]
    return out


# ---- static check ----------------------------------------------------------------------------------------

def static_check(cond: H.Conditions | None = None, nt: float = 10e-12, t_run: float = 2.0e-6, seed: int = 1,
                 v_target: float = 1.2, band=(20e6, 5e9), topology: str = "doubletail", devices=None) -> dict:
    """.noise versus the transient with the device sources, same static circuit, same band. rms in µV."""
    cond = cond or H.Conditions()
    devices = devices or netlist.load_sizes(topology)
    cell, devs = noisy_cell(topology, devices, cond, nt)
    vecs = _noise_paths(cell, topology, devs)
    spec_c = _spec_conditions()
    deck = netlist.render("noise_static.cir.j2", title=f"{topology} {cond.tag}", lib=pdk.model_lib(),
                          corner=cond.corner, temp=cond.temp, cell=cell, topology=topology, vdd=cond.vdd,
                          vcm=spec_c["vref_v"], vclk_lo=0.6, vclk_hi=1.3, v_target=v_target, seed=seed,
                          ppd=40, f_lo=band[0] / 2, f_hi=band[1] * 2, nt=nt, t_stop=t_run,
                          vecs=["onoise_spectrum"] + vecs)
    t0 = time.monotonic()
    out, folder = run(deck, f"noise_static_{topology}_{cond.tag}_s{seed}")
    wall = time.monotonic() - t0
    vclk = float(next(ln.split()[1] for ln in out.splitlines() if ln.startswith("VCLK ")))
    op = [float(x) for x in next(ln.split()[1:] for ln in out.splitlines() if ln.startswith("OP "))]
    nz = np.loadtxt(folder / "noise.txt", skiprows=1)
    f, total, thermal = nz[:, 0], nz[:, 1], nz[:, 2:].sum(axis=1)
    fb = np.geomspace(band[0], band[1], 4000)
    w = np.sinc(fb * nt) ** 4
    th_b = np.exp(np.interp(np.log(fb), np.log(f), np.log(thermal)))
    tot_b = np.exp(np.interp(np.log(fb), np.log(f), np.log(total)))
    p_noise = np.trapezoid(th_b * w, fb)
    p_total = np.trapezoid(tot_b, fb)
    p_thermal_flat = np.trapezoid(th_b, fb)

    tr = np.loadtxt(folder / "tran.txt", skiprows=1)
    t, v = tr[:, 0], tr[:, 1] - tr[:, 2]
    keep = t > 0.1 * t_run                        # drop the start-up of the op point
    v = v[keep] - v[keep].mean()
    fs = 1.0 / nt
    nper = int(round(0.25e-6 * fs))
    ff, pxx = signal.welch(v, fs=fs, nperseg=nper, noverlap=nper // 2, detrend="linear")
    m = (ff >= band[0]) & (ff <= band[1])
    p_tran = np.trapezoid(pxx[m], ff[m])
    n_seg = (len(v) - nper) // (nper // 2) + 1
    return dict(topology=topology, corner=cond.corner, temp=cond.temp, vdd=cond.vdd, vclk=vclk,
                v_din=op[0], v_dip=op[1], band_hz=band, nt_s=nt, t_run_s=t_run, seed=seed, n_segments=n_seg,
                rms_noise_uv=math.sqrt(p_noise) * 1e6, rms_tran_uv=math.sqrt(p_tran) * 1e6,
                ratio=math.sqrt(p_tran / p_noise), devices=[d.name for d in devs],
                other_noise_share=1 - p_thermal_flat / p_total, wall_s=wall)


def _spec_conditions() -> dict:
    from .. import ROOT
    from ..spec import load
    return load(ROOT / "spec" / "mlsa.yaml").conditions


# ---- the ΔVin sweep ----------------------------------------------------------------------------------------

def _timing(spec: Spec, n_cycles: int, period: float | None, nt: float, phase: float = PHASES[0]) -> dict:
    period = period or 1.0 / float(spec.conditions["f_strobe_hz"])
    # Clock and switch edges off the trnoise grid: an edge breakpoint on top of a trnoise breakpoint
    # makes ngspice 45 collapse the step ("Timestep too small" at the first coincident edge).
    t_eval = 2e-9 + phase * nt
    t_dec = t_eval + period / 2 - 0.1e-9          # as harness.decision: just before the reset edge, each cycle
    return dict(period=period, t_eval=t_eval, t_open=t_eval - 0.1e-9, t_float=0.1e-9 + period / 2,
                t_edge=H.T_EDGE, t_high=period / 2 - H.T_EDGE, t_dec=t_dec, t_step=5e-12, t_lin=50e-12,
                t_stop=t_dec + (n_cycles - 1) * period + 0.05e-9)


def _schedule(n_points: int, n_strobes: int) -> list[int]:
    """Point index per strobe: a stride through the points (not neighbours in a row), repeated."""
    stride = next(s for s in range(n_points // 2, 0, -1) if math.gcd(s, n_points) == 1) if n_points > 2 else 1
    return [(k * stride) % n_points for k in range(n_strobes)]


def _trip(topology, devices, spec, cond, vinn, form, periods, cell=None) -> list[tuple[float, dict]]:
    """Noiseless trip ΔVin of the plain cell in the periodic regime, at each period (None: the spec's), and the
    pre-strobe voltages of the cell's own nodes in that regime (harness.state_nodes), which tell whether the
    noisy run starts each strobe where the spec's cycle does, first strobe or steady."""
    c = spec.conditions
    devices = devices or netlist.load_sizes(topology)
    nodes = H.state_nodes(topology, devices, cell)
    states = [f"v(xdut.{n.lower()})" if n != "INP" else "v(inp)" for n in nodes]
    cell = cell if cell is not None else netlist.cell_netlist(topology, devices)
    jobs = []
    for period in periods:
        tim = _timing(spec, N_WARM, period, form["nt"])
        jobs.append(netlist.render(
            "noise_trip.cir.j2", title=f"{topology} {cond.tag} trip", lib=pdk.model_lib(), corner=cond.corner,
            temp=cond.temp, cell=cell, topology=topology, vdd=cond.vdd, vinn=vinn, c_ml=c["c_ml_f"],
            c_load=c["c_load_f"], search=40e-3, n_bisect=13, n_warm=N_WARM, states=states,
            t_pre=tim["t_eval"] + (N_WARM - 1) * tim["period"],
            t_read=tim["t_dec"] + (N_WARM - 1) * tim["period"], **tim))
    names = [f"noise_trip_{topology}_{cond.tag}_{hashlib.md5(d.encode()).hexdigest()[:6]}" for d in jobs]
    outs = [run(d, n) for d, n in zip(jobs, names)]
    got = []
    for out, _ in outs:
        trip = float(next(ln.split()[1] for ln in out.splitlines() if ln.startswith("TRIP ")))
        pre = {nodes[int(ln.split()[1])]: float(ln.split()[2]) for ln in out.splitlines() if ln.startswith("PRE ")}
        got.append((trip, pre))
    return got


def _deck(topology, devices, spec, cond, vinn, trip, dvs, form, only=None, cell=None,
          phase: float = PHASES[0]) -> tuple[str, dict]:
    c = spec.conditions
    cell, devs = noisy_cell(topology, devices, cond, form["nt"], only, cell)
    n_cycles = N_WARM + form["n_cycles"] * len(dvs)
    tim = _timing(spec, n_cycles, form["period"], form["nt"], phase)
    sched = [len(dvs) // 2] * N_WARM + _schedule(len(dvs), n_cycles - N_WARM)
    pwl, t_ramp = [], 10e-12
    for k, j in enumerate(sched):
        v = vinn + trip + dvs[j]
        t_step = tim["t_eval"] + (k - 0.25) * tim["period"]    # mid-reset before strobe k, switch closed
        if k == 0:
            pwl.append((0.0, v))
        else:
            pwl += [(t_step, pwl[-1][1]), (t_step + t_ramp, v)]
    deck = netlist.render("noise_tran.cir.j2", title=f"{topology} {cond.tag} vinn={vinn:g}", lib=pdk.model_lib(),
                          corner=cond.corner, temp=cond.temp, cell=cell, topology=topology, vdd=cond.vdd,
                          vinn=vinn, c_ml=c["c_ml_f"], c_load=c["c_load_f"], seed=form["seed"], vml_pwl=pwl,
                          t_max=form["nt"], **tim)
    return deck, dict(tim, devices=[d.name for d in devs], schedule=sched, n_cycles=n_cycles)


def fit_cdf(dv: np.ndarray, k: np.ndarray, n: np.ndarray, sigma0: float) -> dict:
    """Gaussian CDF through the decision counts by binomial maximum likelihood (probit), errors from the Fisher
    information.

    Why not least squares on k/n: weighting each point by the binomial variance of its own observed fraction
    gives the 0/n and n/n points of the tails (and any point near them) a tiny error bar, so a sweep whose 2-3
    points in the transition happen to fall steep pulls σ down. On 7 points × 36 strobes at σ = 0.5 mV
    (synthetic counts, 3000 pairs) that fit read 0.459 mean with a long low tail (1.2 % below 0.3 mV); the
    likelihood reads 0.490 mean, 0.1 % below 0.3 mV, and its error predicts the spread (tests/test_noise.py)."""
    dv, k, n = (np.asarray(x, dtype=float) for x in (dv, k, n))
    scale = max(float(sigma0), 1e-12)
    x = dv / scale                                   # work in units of the guess: the optimiser sees O(1) numbers

    def nll(th):
        p = np.clip(special.ndtr((x - th[0]) / math.exp(th[1])), 1e-15, 1 - 1e-15)
        return -float(np.sum(k * np.log(p) + (n - k) * np.log1p(-p)))
    p_obs = k / n
    mu0 = x[int(np.argmin(np.abs(p_obs - 0.5)))]
    best = min((optimize.minimize(nll, (mu0, math.log(s0)), method="Nelder-Mead",
                                  options=dict(xatol=1e-7, fatol=1e-9, maxiter=4000))
                for s0 in (0.3, 1.0, 3.0)), key=lambda r: r.fun)
    mu, s = best.x[0] * scale, math.exp(best.x[1]) * scale
    z = (dv - mu) / s
    p = np.clip(special.ndtr(z), 1e-15, 1 - 1e-15)
    w = n * (np.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)) ** 2 / (p * (1 - p))
    info = np.array([[w.sum(), (w * z).sum()], [(w * z).sum(), (w * z * z).sum()]]) / s ** 2
    try:
        cov = np.linalg.inv(info)
    except np.linalg.LinAlgError:
        cov = np.full((2, 2), np.inf)
    res = p_obs - p
    ss_tot = np.sum((p_obs - p_obs.mean()) ** 2)
    r2 = 1 - np.sum(res ** 2) / ss_tot if ss_tot > 0 else float("nan")
    chi2 = float(np.sum(res ** 2 / (p * (1 - p) / n)) / max(len(dv) - 2, 1))
    return dict(mu=float(mu), sigma=float(s), mu_err=float(math.sqrt(abs(cov[0, 0]))),
                sigma_err=float(math.sqrt(abs(cov[1, 1]))), r2=float(r2), chi2_red=chi2)


def _form(short, nt, seed, strobes, n_points, period, sigma_guess) -> dict:
    f = dict(SHORT if short else LONG)
    f.update({k: v for k, v in dict(nt=nt, seed=seed, n_cycles=strobes, n_points=n_points, period=period,
                                    sigma_guess=sigma_guess).items() if v is not None})
    return f


def _run_noisy(make_deck, name: str) -> tuple:
    """The noisy transient, run again with the clock edges at another phase of the trnoise grid when ngspice
    stops on "Timestep too small" (a shift of picoseconds in the strobe timing, nothing the figure can see).

    Since the current sense is filtered this is a safety net: before, the loop through the unfiltered sense made
    the failure a chance per strobe. Any other failure, or a failure at every phase, is an error naming the
    deck's folder. The attempts are recorded."""
    for k, phase in enumerate(PHASES, start=1):
        deck, meta = make_deck(phase)
        try:
            _, folder = run(deck, f"{name}_{hashlib.md5(deck.encode()).hexdigest()[:6]}")
            return folder, meta, k
        except ChimlaError as e:
            if "Timestep too small" not in str(e) or k == len(PHASES):
                raise


def _one(topology, spec, cond, vinn, devices, form, only, cell=None, clk_q_s=None) -> dict:
    """One operating point (see _one_window); a σ the ΔVin sweep cannot hold (the sweep reaches less than
    ±MIN_SPAN σ, so the CDF is fitted from its middle only) is measured once more with the sweep scaled to it.
    With the default σ guess that happens only above ~1 mV, where the row fails anyway: the re-run gives the
    failing figure, and its distance to the limit, instead of an extrapolation."""
    devices = devices or netlist.load_sizes(topology)
    out = _one_window(topology, spec, cond, vinn, devices, form, only, cell, clk_q_s)
    sigma, guess = out["sigma_mv"] * 1e-3, form["sigma_guess"]
    if not math.isfinite(sigma) or sigma * MIN_SPAN <= SPAN * guess:
        return _settle(out, topology, spec, cond, vinn, devices, {**form, "period": form["period"] and
                                                                   out["period_s"]}, only, cell)
    first = {k: out[k] for k in ("sigma_mv", "sigma_err_mv", "fit_r2", "points", "note", "wall_s")}
    wide = {**form, "sigma_guess": sigma, "period": form["period"] and out["period_s"]}
    again = _one_period(topology, spec, cond, vinn, devices, wide, only, cell)
    for k in ("first_window", "noiseless_delay_ns"):
        if k in out:
            again[k] = out[k]
    again.update(narrow_sweep=first, wall_s=again["wall_s"] + first["wall_s"])
    again["note"] = (f"re-run with the sweep widened to ±{SPAN * sigma * 1e3:.2f} mV (σ {first['sigma_mv']:.2f} mV, "
                     f"R² {first['fit_r2']:.2f}, from a ±{SPAN * guess * 1e3:.2f} mV sweep)"
                     + ("; " + first["note"] if first["note"] else "") + ("; " + again["note"] if again["note"] else ""))
    return _settle(again, topology, spec, cond, vinn, devices, wide, only, cell)


def _settle(out, topology, spec, cond, vinn, devices, form, only, cell) -> dict:
    """A σ within MARGINAL standard errors of the limit is not yet a verdict: the same sweep is run again with
    EXTRA times the strobes and the counts pooled (a sequential test: only the cases near the limit pay for it).
    The short form's error is ~11 % of σ, so at 0.9 mV against a 1.0 mV limit one run in five would land on
    either side; pooled, the error is half that."""
    limit = spec.rows["noise"].limit
    if not math.isfinite(out["sigma_mv"]) or abs(out["sigma_mv"] - limit) >= MARGINAL * out["sigma_err_mv"]:
        return out
    more = _one_period(topology, spec, cond, vinn, devices, {**form, "n_cycles": EXTRA * form["n_cycles"]}, only,
                       cell)
    pooled = _pool(out, more, spec, form["sigma_guess"])
    first = {k: out[k] for k in ("sigma_mv", "sigma_err_mv", "fit_r2", "n_strobes", "wall_s")}
    pooled.update({k: out[k] for k in ("first_window", "noiseless_delay_ns", "narrow_sweep") if k in out},
                  first_run=first, wall_s=out["wall_s"] + more["wall_s"])
    notes = [out["note"], more["note"] if more["note"] != out["note"] else "", pooled["note"]]
    pooled["note"] = "; ".join([f"σ {out['sigma_mv']:.3f} ± {out['sigma_err_mv']:.3f} mV near the {limit:g} mV "
                                f"limit: pooled with a run of {EXTRA}x the strobes"] + [n for n in notes if n])
    return pooled


def _one_window(topology, spec, cond, vinn, devices, form, only, cell=None, clk_q_s=None) -> dict:
    """One operating point; when the short form's window is shorter than the cell's delay there (low VCM, slow
    corner, extracted wiring), the point is measured again with a period long enough to let it decide.
    clk_q_s: the cell's noiseless CLK-Q at the spec's ΔVin here, when the caller has it (the check measures it
    first). Half again beyond the short window, every strobe of the noisy sweep (smaller inputs, slower still)
    stays unresolved (the extracted dynamic bias: 252 of 252 at each short corner), so the short run is not
    made; a cell nearer the window still gets it, as before."""
    spec_period = 1.0 / float(spec.conditions["f_strobe_hz"])
    short = form["period"] and form["period"] < spec_period
    if short and clk_q_s is not None and clk_q_s > SKIP_SHORT * (form["period"] / 2 - 0.1e-9):
        first = dict(period_s=form["period"], wall_s=0.0,
                     note=f"short {form['period'] * 1e9:g} ns form not run: CLK-Q {clk_q_s * 1e9:.2f} ns at the "
                          f"spec's ΔVin is beyond its {(form['period'] / 2 - 0.1e-9) * 1e9:.2f} ns window")
        out = None
    else:
        out = _one_period(topology, spec, cond, vinn, devices, form, only, cell)
        if math.isfinite(out["sigma_mv"]) or not short:
            return out
        first = dict(period_s=out["period_s"], note=out["note"], wall_s=out["wall_s"])
    t_d = _noiseless_delay(topology, devices, spec, cond, vinn, cell)
    if not math.isfinite(t_d):
        # no decision in the spec's own cycle even without noise: the row fails as measured, no longer window
        if out is None:         # the record of what was skipped, as before: the short run's own counts
            out = _one_period(topology, spec, cond, vinn, devices, form, only, cell)
        out["note"] += "; no noiseless decision at ±0.1 mV within the spec's cycle either"
        out["noiseless_delay_ns"] = math.inf
        return out
    period = _window_period(t_d, form["period"], spec_period)
    out = _one_period(topology, spec, cond, vinn, devices, {**form, "period": period}, only, cell)
    out.update(first_window=first, noiseless_delay_ns=t_d * 1e9, wall_s=out["wall_s"] + first["wall_s"])
    out["note"] = (f"re-run at a {period * 1e9:g} ns period (noiseless CLK-Q {t_d * 1e9:.2f} ns at ±0.1 mV): "
                   + first["note"] + ("; " + out["note"] if out["note"] else ""))
    return out


def _noiseless_delay(topology, devices, spec, cond, vinn, cell) -> float:
    """CLK-Q at ΔVin = ±0.1 mV about this VREF in the spec's own cycle (harness: the worse of the first and the
    steady strobe); inf when either is unresolved."""
    devices = devices or netlist.load_sizes(topology)
    cases = [H.Case(vinn + s * 1e-4, vinn, f"{s * 0.1:+g} mV") for s in (1, -1)]
    make = lambda n: H.deck(topology, devices, spec, cond, cases, f"noise window {topology} {cond.tag} vinn={vinn:g}",
                            cell=cell, strobes=n)
    [runs] = H.simulate([(make, cases)], spec, [f"noise_window_{topology}_{cond.tag}_"
                                                f"{hashlib.md5(make(1).encode()).hexdigest()[:6]}"])
    t = [H.clk_q_delay(r.wave(m)) for r in runs for m in H.MODES]
    return max(t) if all(math.isfinite(x) for x in t) else math.inf


def _window_period(t_delay: float, short: float, spec_period: float) -> float:
    """The shortest period (0.5 ns steps) whose decision window holds the delay with 25 % margin; never shorter
    than the short form's, never longer than the spec's own (beyond that the cell misses the spec's window)."""
    if not math.isfinite(t_delay):
        return spec_period
    need = 2 * (1.25 * t_delay + 0.1e-9)
    return min(spec_period, max(short, math.ceil(need / 0.5e-9 - 1e-9) * 0.5e-9))


def _one_period(topology, spec, cond, vinn, devices, form, only, cell=None) -> dict:
    """Trip search, then the noisy interleaved sweep, then the fit, at the form's period."""
    t0 = time.monotonic()
    periods = [form["period"]] + ([None] if form["period"] and form.get("spec_trip", True) else [])
    got = _trip(topology, devices, spec, cond, vinn, form, periods, cell)
    trips = [g[0] for g in got]
    trip, trip_spec = trips[0], (trips[1] if len(trips) > 1 else trips[0] if not form["period"] else None)
    dvs = list(np.linspace(-SPAN, SPAN, form["n_points"]) * form["sigma_guess"])
    name = f"noise_{topology}_{cond.tag}_vinn{vinn:g}_s{form['seed']}"
    folder, meta, attempts = _run_noisy(
        lambda ph: _deck(topology, devices, spec, cond, vinn, trip, dvs, form, only, cell, ph), name)
    data = np.loadtxt(folder / "strobes.txt", skiprows=1)
    t, d = data[:, 0], data[:, 1] - data[:, 2]
    idx = np.searchsorted(t, meta["t_dec"] + meta["period"] * np.arange(meta["n_cycles"]) - 1e-13)
    dec = d[np.minimum(idx, len(t) - 1)][N_WARM:]
    sched = np.array(meta["schedule"][N_WARM:])
    ks = np.array([int(np.sum(dec[sched == j] > 0.2)) for j in range(len(dvs))])
    ns = np.array([int(np.sum((sched == j) & (np.abs(dec) > 0.2))) for j in range(len(dvs))])
    dv = trip + np.array(dvs)
    out = dict(topology=topology, corner=cond.corner, temp=cond.temp, vdd=cond.vdd, vinn=vinn,
               trip_mv=trip * 1e3, trip_spec_period_mv=None if trip_spec is None else trip_spec * 1e3,
               pre_state_v=got[0][1],
               n_strobes=int(ns.sum()), unresolved=int(len(dec) - ns.sum()),
               points=[dict(dvin_mv=float(x * 1e3), positive=int(a), n=int(b)) for x, a, b in zip(dv, ks, ns)],
               seed=form["seed"], nt_s=form["nt"], period_s=meta["period"], strobes_per_point=form["n_cycles"],
               window_ns=(meta["t_dec"] - meta["t_eval"]) * 1e9, noisy_devices=meta["devices"],
               limit_mv=spec.rows["noise"].limit, sim_s=float((folder / "wall_s").read_text()), attempts=attempts)
    _fit_record(out, spec, form["sigma_guess"])
    out["wall_s"] = time.monotonic() - t0
    return out


def _fit_record(out: dict, spec: Spec, sigma_guess: float) -> dict:
    """σ, mean and fit quality from the record's decision counts (in place)."""
    dv = np.array([p["dvin_mv"] for p in out["points"]]) * 1e-3
    ks = np.array([p["positive"] for p in out["points"]])
    ns = np.array([p["n"] for p in out["points"]])
    total = out["n_strobes"] + out["unresolved"]
    if out["unresolved"] > MAX_UNRESOLVED * total:
        # No decision inside the window (which the short form makes about the delay limit): σ has no meaning,
        # and the row fails rather than reporting a fit of the few strobes that did resolve.
        out.update(sigma_mv=math.inf, sigma_err_mv=math.inf, mean_mv=math.nan, mean_err_mv=math.nan,
                   fit_r2=math.nan, chi2_red=math.nan, passes=False,
                   note=f"{out['unresolved']} of {total} strobes unresolved {out['window_ns']:.2f} ns after CLK")
        return out
    m = ns > 0
    f = fit_cdf(dv[m], ks[m], ns[m], sigma_guess)
    out.update(sigma_mv=f["sigma"] * 1e3, sigma_err_mv=f["sigma_err"] * 1e3, mean_mv=f["mu"] * 1e3,
               mean_err_mv=f["mu_err"] * 1e3, fit_r2=f["r2"], chi2_red=f["chi2_red"],
               passes=spec.rows["noise"].passes(f["sigma"] * 1e3), note="")
    return out


def _pool(first: dict, more: dict, spec: Spec, sigma_guess: float) -> dict:
    """One record from two runs of the same sweep: the counts at each ΔVin added, the CDF fitted again."""
    pts = {}
    for p in first["points"] + more["points"]:
        q = pts.setdefault(round(p["dvin_mv"], 9), dict(dvin_mv=p["dvin_mv"], positive=0, n=0))
        q["positive"] += p["positive"]
        q["n"] += p["n"]
    out = dict(more, points=sorted(pts.values(), key=lambda p: p["dvin_mv"]),
               n_strobes=first["n_strobes"] + more["n_strobes"], unresolved=first["unresolved"] + more["unresolved"],
               strobes_per_point=first["strobes_per_point"] + more["strobes_per_point"],
               sim_s=first["sim_s"] + more["sim_s"], attempts=max(first["attempts"], more["attempts"]))
    return _fit_record(out, spec, sigma_guess)


def _check(topology, cond):
    netlist.check_topology(topology)
    pdk.check_corner(cond.corner)
    pdk.check_temp(cond.temp)


def measure(topology: str, spec: Spec, cond: H.Conditions, short: bool = True, devices: dict | None = None,
            nt: float | None = None, seed: int | None = None, strobes: int | None = None,
            n_points: int | None = None, period: float | None = None, sigma_guess: float | None = None,
            vinn: float | None = None, only=None, cell: str | None = None, clk_q_s: float | None = None) -> dict:
    """Input-referred noise of one rival at one corner: σ and mean of the fitted decision CDF, in mV.

    ΔVin = V(ML) - V(VREF), VREF = spec vref_v unless vinn is given. `devices` overrides the sizes (planted
    faults); `strobes` is the number of strobes per ΔVin point; `period` the strobe period of the noise bench
    (None: the spec's). Three ngspice processes in a row: two trip searches (~5 s), the noisy run."""
    _check(topology, cond)
    form = _form(short, nt, seed, strobes, n_points, period, sigma_guess)
    vinn = float(spec.conditions["vref_v"]) if vinn is None else vinn
    r = _one(topology, spec, cond, vinn, devices, form, only, cell, clk_q_s)
    r.update(short=short, view="schematic" if cell is None else "extracted")
    return r


def measure_vcm(topology: str, spec: Spec, cond: H.Conditions, short: bool = True, devices: dict | None = None,
                vcms=None, known: dict | None = None, **kw) -> dict:
    """Noise versus common mode: VREF (INN) at each VCM of the spec range, the ML (INP) swept around it.
    `known`: VCM -> a record of this very measurement already made (the check's noise row at VREF), reused.
    The VCM points run in parallel threads (each its own ngspice processes; CHIMLA_JOBS bounds them)."""
    _check(topology, cond)
    form = _form(short, kw.get("nt"), kw.get("seed"), kw.get("strobes"), kw.get("n_points"), kw.get("period"),
                 kw.get("sigma_guess"))
    lo, hi = (float(x) for x in spec.conditions["vcm_range_v"])
    vcms = list(vcms) if vcms is not None else list(np.linspace(lo, hi, 3 if short else 7))
    devices = devices or netlist.load_sizes(topology)
    known = {round(float(v), 6): r for v, r in (known or {}).items()}
    todo = [v for v in vcms if round(float(v), 6) not in known]
    with ThreadPoolExecutor(max_workers=max(1, len(todo))) as pool:
        got = dict(zip(todo, pool.map(lambda v: _one(topology, spec, cond, float(v), devices, form, None,
                                                     kw.get("cell")), todo)))
    pts = [dict(known[round(float(v), 6)], reused=True) if v not in got else got[v] for v in vcms]
    for v, r in zip(vcms, pts):
        r["vcm"] = float(v)
    worst = max(pts, key=lambda r: r["sigma_mv"])
    row = spec.rows["noise"]
    return dict(topology=topology, corner=cond.corner, temp=cond.temp, vdd=cond.vdd, seed=form["seed"],
                nt_s=form["nt"], period_s=pts[0]["period_s"], points=pts, worst_sigma_mv=worst["sigma_mv"],
                worst_vcm=worst["vcm"], limit_mv=row.limit, passes=all(row.passes(r["sigma_mv"]) for r in pts),
                n_strobes=sum(r["n_strobes"] for r in pts), wall_s=max(r["wall_s"] for r in pts))


def nt_check(topology: str, spec: Spec, cond: H.Conditions, short: bool = True, base: dict | None = None,
             **kw) -> dict:
    """σ at NT and at NT/2 (same seed, different noise samples): they must agree within their standard errors.
    `base`: the record at NT already measured with the same form (the check's noise row), reused."""
    nt = kw.pop("nt", None) or (SHORT if short else LONG)["nt"]
    if base is not None:
        if base["nt_s"] != nt or base["topology"] != topology:
            raise ChimlaError(f"nt_check: the record given is {base['topology']} at NT = {base['nt_s']:g} s, "
                              f"not {topology} at {nt:g} s")
        a, b = base, measure(topology, spec, cond, short=short, nt=nt / 2, **kw)
    else:
        with ThreadPoolExecutor(max_workers=2) as pool:
            a, b = pool.map(lambda x: measure(topology, spec, cond, short=short, nt=x, **kw), (nt, nt / 2))
    z = abs(a["sigma_mv"] - b["sigma_mv"]) / math.hypot(a["sigma_err_mv"], b["sigma_err_mv"])
    return dict(nt=a, nt_half=b, z=z)
