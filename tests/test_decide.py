"""Each rival resolves ±ΔVin around VREF at tt with the ML floating on 50 fF, on the first strobe after idle and
in steady state at the spec's strobe, checked a second way: a deck of the test's own (tests/cases/decide_raw.cir.j2: finer step, gear integration, ngspice's binary raw file read
with spicelib, CLK-Q read off by numpy interpolation) against the benches' harness (its own sweep deck, wrdata
text). Tight enough to catch a swapped sense (INP above INN must give OUTP high), a swapped edge or a factor
of 2 in the delay."""
import jinja2
import numpy as np
import pytest
from spicelib import RawRead

from chimla import ROOT, TOPOLOGIES, netlist, pdk
from chimla.benches import decide, harness
from chimla.ngspice import run

TT = harness.Conditions("tt", 27.0, 1.8)


def _own_deck(topology, spec, cases, strobes):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader([str(ROOT / "tests" / "cases"), str(netlist.TEMPLATES)]),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    c = spec.conditions
    return env.get_template("decide_raw.cir.j2").render(
        title=f"decision check {topology}", lib=pdk.model_lib(), corner=TT.corner, temp=TT.temp,
        cell=netlist.cell_netlist(topology, netlist.load_sizes(topology)), topology=topology, vdd=TT.vdd,
        vref=c["vref_v"], c_ml=c["c_ml_f"], c_load=c["c_load_f"], extra="", cases=cases, **harness.timing(spec, strobes))


def _first_rise(t, y, level, after):
    m = np.nonzero((t[1:] >= after) & (y[:-1] < level) & (y[1:] >= level))[0]
    if not len(m):
        return np.nan
    i = m[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_resolves_5mv_at_tt(topology, spec):
    dv = float(spec.conditions["dvin_delay_v"])
    vref, tim = float(spec.conditions["vref_v"]), harness.timing(spec)
    # the harness side: the very waves the delay row is read from when this process swept them already
    bench = decide.run(topology, spec, TT, dvins=(-dv, dv))
    cases = [harness.Case(vref + d, vref) for d in (-dv, dv)]
    # the same strobe count as the harness settled at: its steady strobe is the own deck's last
    n = max(b["strobes"] for b in bench)
    _, folder = run(_own_deck(topology, spec, cases, n), f"decide_raw_{topology}")
    for k, (d, b) in enumerate(zip((-dv, dv), bench)):
        raw = RawRead(folder / f"case{k}.raw", traces_to_read=["v(clk)", "v(outp)", "v(outn)"], verbose=False)
        t = np.abs(raw.get_axis())
        clk, outp, outn = (raw.get_wave(n) for n in ("v(clk)", "v(outp)", "v(outn)"))
        for mode, j in (("first", 0), ("steady", n - 1)):
            t0 = tim["t_eval"] + j * tim["period"]
            t_end = np.searchsorted(t, t0 + tim["period"] / 2 - 0.1e-9)
            sense = 1 if outp[t_end] > outn[t_end] else -1
            t_clk = _first_rise(t, clk, TT.vdd / 2, t0 - 0.1e-9)
            t_q = _first_rise(t, np.abs(outp - outn), TT.vdd / 2, t0)
            own_ns = (t_q - t_clk) * 1e9
            h = b[mode]
            print(f"{topology} {d * 1e3:+g} mV {mode}: harness {h['decision']:+d} in {h['delay_ns']:.3f} ns, own deck "
                  f"{sense:+d} in {own_ns:.3f} ns")
            assert sense == (1 if d > 0 else -1), f"{topology} {mode}: INP {d * 1e3:+g} mV from INN decided {sense:+d}"
            assert h["decision"] == sense, f"{topology} {d * 1e3:+g} mV {mode}: harness {h['decision']:+d}, own {sense:+d}"
            assert abs(h["delay_ns"] - own_ns) <= 0.10 * own_ns, (
                f"{topology} {d * 1e3:+g} mV {mode}: CLK-Q {h['delay_ns']:.3f} ns (harness) against {own_ns:.3f} ns")
