"""CI's spec check: every row of every rival at tt and the two extreme corners, measured in both views and
printed against spec/mlsa.yaml; plus the planted schematic fault that the offset row must catch. Which figures
fail is held by tests/test_ledger.py against spec/unmet.yaml (the one list of unmet figures)."""
import math

import pytest

from chimla import TOPOLOGIES, check, corners, faults, netlist
from chimla.benches import harness, offset


@pytest.fixture(scope="module")
def results(spec, short_results):
    res = short_results
    assert {(r.notes["runs"], r.notes["seed"]) for r in res} == {(spec.mc_runs("schematic"), spec.ci["seed"])}
    text, ok = check.table(spec, res)
    print("\n" + check.detail(spec, res) + "\n\n" + check.periodic(spec, res) + "\n\n" + text)
    return res


def _unmeasured(spec, mine) -> list:
    """Rows without a figure, and periodic rows without both the first-strobe and the steady-state figure."""
    out = [key for (t, key), (val, tag, ok) in check.verdicts(spec, mine).items() if ok is None]
    for r in mine:
        modes = r.notes.get("modes", {})
        out += [f"{key} {mode} at {r.cond.tag}" for key in check.PERIODIC_ROWS for mode in harness.MODES
                if mode not in modes.get(key, {})]
    return out


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_every_row_measured_at_every_short_corner(topology, spec, results):
    mine = [r for r in results if r.topology == topology]
    assert len(mine) == len(corners.SHORT)
    missing = _unmeasured(spec, mine)
    assert not missing, f"{topology}: rows not measured: {missing}"


def test_table_marks_a_failing_row(spec, results):
    # the table must turn a figure one float step beyond its limit into FAIL, and the limit itself into PASS:
    # plant both in a copy of the measured results
    import copy
    import math
    row = spec.rows["energy"]
    for value, word in ((math.nextafter(row.limit, math.inf), "FAIL"), (row.limit, "PASS")):
        bad = copy.deepcopy(results[:1])
        bad[0].figures["energy"] = value
        text, ok = check.table(spec, bad)
        line = next(ln for ln in text.splitlines() if ln.startswith(bad[0].topology) and row.title in ln)
        assert line.split()[-1] == word, line
        if word == "FAIL":
            assert not ok


def test_planted_half_width_input_fails_offset(spec):
    cell = faults.half_width_input("doubletail", netlist.load_sizes("doubletail"))
    r = offset.run("doubletail", spec, harness.Conditions("tt", 27.0, 1.8), 10, spec.ci["seed"], cell=cell, tag="_fault",
                   procs=1)
    assert not spec.rows["offset"].passes(r["value"]), f"half-width M2 not caught: offset {r['value']:.2f} mV"


# ---- the same table from the extracted layouts at the short corners (issue 4: every row checked again) -------

@pytest.fixture(scope="module")
def extracted(spec, extracted_results):
    text, ok = check.table(spec, extracted_results)
    print("\nextracted view\n" + check.detail(spec, extracted_results) + "\n\n"
          + check.periodic(spec, extracted_results) + "\n\n" + text)
    return extracted_results


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_every_row_measured_after_extraction(topology, spec, extracted):
    """No rival is held at fewer corners than another: the extracted cell at all three short corners."""
    mine = [r for r in extracted if r.topology == topology]
    assert [r.cond.tag for r in mine] == [c.tag for c in corners.SHORT]
    assert {(r.notes["runs"], r.notes["seed"]) for r in mine} == {(spec.mc_runs("extracted"), spec.ci["seed"])}
    missing = _unmeasured(spec, mine)
    assert not missing, f"{topology} extracted: rows not measured: {missing}"


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_delay_and_energy_curves_over_dvin(view, request, spec):
    """The brief's other bench products: energy against ΔVin and the delay per decade, every rival and short
    corner in both views, from the same sweep as the rows (0.1 to 100 mV, both signs)."""
    from chimla.benches import sweep
    res = request.getfixturevalue("short_results" if view == "schematic" else "extracted_results")
    dvs = sorted(round(d * 1e3, 6) for d in sweep.DVINS_SHORT)
    for r in res:
        where = f"{view} {r.topology} {r.cond.tag}"
        e, d = r.notes["energy_points"], r.notes["delay_points"]
        assert sorted(round(x, 6) for x, _ in e) == dvs and sorted(round(x, 6) for x, _ in d) == dvs, where
        assert all(0 < y < 10 * spec.rows["energy"].limit for _, y in e), f"{where}: energy {e}"
        slope = r.notes["slope_ps_dec"]
        print(f"{where}: {slope:.0f} ps/decade, energy {min(y for _, y in e):.0f}-{max(y for _, y in e):.0f} fJ")
        if math.isfinite(r.figures["delay"]):
            # a cell that decides regenerates faster from a larger input: the slope is negative
            assert math.isfinite(slope) and slope < 0, f"{where}: {slope} ps/decade from {d}"
