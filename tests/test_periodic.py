"""Periodic operation (issue 13): every bench strobes the cell at the spec's 100 MHz, the first strobe after idle
and the steady state are both measured, and a row's figure is the worse of the two.

Held here: the steady state was reached (the pre-strobe voltage of every cell node repeats between the last two
warm-up strobes within harness.SETTLE_V), in every rival, view and short corner of the CI records; the nominal
trip point of each rival on the first and on the steady strobe lies inside the delay row's ±ΔVin; the steady
bisection of the offset bench (a successive approximation inside one transient, stopped and resumed by the
control script) agrees with the sweep harness deciding just either side of the trip it found; and the gates of
the periodic regime (settle tolerance, a mode without a decision, the worse-of rule) at their edges.
"""
import math

import numpy as np
import pytest

from chimla import TOPOLOGIES, corners
from chimla.benches import delay, harness as H, offset, sweep

SETTLE_MV = H.SETTLE_V * 1e3


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_steady_state_reached(view, request):
    res = request.getfixturevalue("short_results" if view == "schematic" else "extracted_results")
    for r in res:
        per = r.notes["periodic"]
        where = f"{view} {r.topology} {r.cond.tag}"
        nodes = ", ".join(f"{n} {per['pre_first_v'][n]:.3f}/{per['pre_steady_v'][n]:.3f}"
                          for n in per["pre_first_v"])
        print(f"{where}: {per['strobes']} strobes, settle {per['settle_mv']:.3f} mV; pre-strobe 1st/ss V: {nodes}")
        assert per["settled"] and per["settle_mv"] <= SETTLE_MV, (
            f"{where}: pre-strobe state still moving {per['settle_mv']:.3f} mV after {per['strobes']} strobes")
        assert {"TAIL"} <= set(per["pre_first_v"]), f"{where}: the tail is not among the state nodes"


def _trips(topology, spec, cond, cell=None):
    return offset.systematic(topology, spec, cond, cell=cell, tag="_trip")


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_trip_points_inside_the_delay_window(topology, spec):
    """Nominal cell (no mismatch), ML floating: the ΔVin where the decision flips, on the first strobe and in
    steady state, at every short corner on the schematic. Beyond ±ΔVin of the delay row a 5 mV mismatch would
    be decided as a match."""
    lim = float(spec.conditions["dvin_delay_v"]) * 1e3
    for cond in corners.SHORT:
        t = _trips(topology, spec, cond)
        print(f"{topology} {cond.tag}: trip first {t['first']:+.2f} mV, steady {t['steady']:+.2f} mV")
        for mode in H.MODES:
            assert abs(t[mode]) < lim, f"{topology} {cond.tag}: {mode}-strobe trip {t[mode]:+.2f} mV beyond ±{lim:g}"


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_trip_points_inside_the_delay_window_extracted(topology, spec):
    from chimla import layout
    lim = float(spec.conditions["dvin_delay_v"]) * 1e3
    cond = corners.SHORT[0]
    t = _trips(topology, spec, cond, cell=layout.extracted_netlist(topology))
    print(f"{topology} extracted {cond.tag}: trip first {t['first']:+.2f} mV, steady {t['steady']:+.2f} mV")
    for mode in H.MODES:
        assert abs(t[mode]) < lim, f"{topology} extracted: {mode}-strobe trip {t[mode]:+.2f} mV beyond ±{lim:g}"


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_steady_bisection_agrees_with_the_harness(topology, spec):
    """The offset bench's steady trip (stop/alter/resume inside one transient) against the sweep harness (its
    own deck, a constant ΔVin every strobe): 0.5 mV either side of that trip the steady strobe must decide
    -1 then +1; the same for the first strobe's bisection. A swapped sense, a read at the wrong strobe or a
    step off by one strobe moves the trip by more than that."""
    cond = corners.SHORT[0]
    t = _trips(topology, spec, cond)
    vref = float(spec.conditions["vref_v"])
    for mode in H.MODES:
        dvs = (t[mode] * 1e-3 - 0.5e-3, t[mode] * 1e-3 + 0.5e-3)
        make, cases, _ = sweep._job(topology, spec, cond, True, None, None, dvins=dvs)
        [runs] = H.simulate([(make, cases)], spec, [f"tripcheck_{topology}_{mode}"])
        got = [H.decision(r.wave(mode)) for r in runs]
        print(f"{topology} {mode}: trip {t[mode]:+.2f} mV; harness at {dvs[0] * 1e3:+.2f}/{dvs[1] * 1e3:+.2f} mV "
              f"decides {got}")
        assert got == [-1, 1], f"{topology} {mode}: trip {t[mode]:+.2f} mV, harness decides {got} either side"


# ---- the gates of the periodic regime at their edges ------------------------------------------------------

def _synthetic(spec, pre_last_two: tuple[float, float], decide_steady=True):
    """A 3-strobe run written as the harness reads it: CLK, outputs that decide +1 in each strobe (or stay
    equal in the steady one), and one state node whose pre-strobe values are given for the last two strobes."""
    tim = H.timing(spec, 3)
    t = np.arange(0, tim["t_stop"] + 1e-12, 10e-12)
    ph = (t - tim["t_eval"]) % tim["period"]
    on = (t >= tim["t_eval"]) & (ph < tim["period"] / 2)
    clk = np.where(on, 1.8, 0.0)
    outp = np.full_like(t, 1.8)
    outn = np.where(on & (ph > 0.5e-9), 0.0, 1.8)
    if not decide_steady:
        last = t >= tim["t_eval"] + 2 * tim["period"]
        outn[last] = 1.8
    state = np.full_like(t, pre_last_two[0])
    state[t >= tim["t_eval"] + 1.5 * tim["period"]] = pre_last_two[1]
    z = np.zeros_like(t)
    data = np.column_stack([t, clk, z + 0.8, z + 0.8, outp, outn, z, z, state])
    return H._periodic(data, H.Case(0.805, 0.8), tim)


@pytest.mark.parametrize("delta,settled", [(H.SETTLE_V, True), (math.nextafter(H.SETTLE_V, 1.0), False),
                                           (0.0, True), (math.inf, False)])
def test_settle_gate(spec, delta, settled):
    r = _synthetic(spec, (0.0, delta))
    assert r.settled is settled, (delta, r.settle_v)
    # an unsettled run keeps its steady figure out: the delay row fails (inf) rather than reading it
    value = delay._one([r], "steady", 5e-3)[0]
    assert math.isfinite(value) is settled, value


def test_a_strobe_without_decision_fails_the_row(spec):
    r = _synthetic(spec, (0.3, 0.3), decide_steady=False)
    assert H.decision(r.first) == 1 and H.decision(r.steady) == 0
    assert math.isfinite(delay._one([r], "first", 5e-3)[0])
    assert delay._one([r], "steady", 5e-3)[0] == math.inf


@pytest.mark.parametrize("first,steady,sense,want", [
    (1.0, 2.0, "max", 2.0), (2.0, 1.0, "max", 2.0), (1.0, 2.0, "min", 1.0), (2.0, 1.0, "min", 1.0),
    (1.0, math.nan, "max", math.inf), (math.nan, 1.0, "min", -math.inf), (1.0, math.inf, "max", math.inf)])
def test_worse_of_two_modes(first, steady, sense, want):
    assert H.worse({"first": first, "steady": steady}, sense) == want
