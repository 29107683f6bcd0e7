"""CI's spec check: every measured figure of every rival at tt and the two extreme corners, held against
spec/mlsa.yaml; plus the planted schematic fault that the offset row must catch."""
import pytest

from chimla import TOPOLOGIES, check, corners, faults, netlist
from chimla.benches import harness, offset

from conftest import SIGNED, WINNER

RUNS, SEED = 30, 1


@pytest.fixture(scope="module")
def results(spec, short_results):
    res = short_results
    assert {(r.notes["runs"], r.notes["seed"]) for r in res} == {(RUNS, SEED)}
    text, ok = check.table(spec, res)
    print("\n" + check.detail(spec, res) + "\n\n" + text)
    return res


def _unmeasured(spec, mine) -> list:
    return [key for (t, key), (val, tag, ok) in check.verdicts(spec, mine).items() if ok is None]


def _winners(spec, results) -> tuple[list, dict]:
    """Rivals meeting every row over the results' corners, and each other rival's failing rows."""
    v = check.verdicts(spec, results)
    passing = [t for t in TOPOLOGIES if all(ok for (tt, key), (val, tag, ok) in v.items() if tt == t)]
    failing = {t: {key: (round(val, 3), tag) for (tt, key), (val, tag, ok) in v.items() if tt == t and not ok}
               for t in TOPOLOGIES if t not in passing}
    return passing, failing


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_every_row_measured_at_every_short_corner(topology, spec, results):
    mine = [r for r in results if r.topology == topology]
    assert len(mine) == len(corners.SHORT)
    missing = _unmeasured(spec, mine)
    assert not missing, f"{topology}: rows not measured: {missing}"


def test_every_rival_meets_every_row_at_every_short_corner(spec, results):
    """Issue 3's bar for the schematic benches: no FAIL anywhere — every row of every rival at tt and both
    extremes within the limit in force (the table above names the row and corner of any failure)."""
    passing, failing = _winners(spec, results)
    print("meet every row:", passing, " fail:", failing)
    assert not failing, f"rows failing on the schematic: {failing}"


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
    r = offset.run("doubletail", spec, harness.Conditions("tt", 27.0, 1.8), 10, SEED, cell=cell, tag="_fault",
                   procs=1)
    assert not spec.rows["offset"].passes(r["value"]), f"half-width M2 not caught: offset {r['value']:.2f} mV"


# ---- the same table from the extracted layouts at the short corners (issue 4: every row checked again) -------

@pytest.fixture(scope="module")
def extracted(spec, extracted_results):
    text, ok = check.table(spec, extracted_results)
    print("\nextracted view\n" + check.detail(spec, extracted_results) + "\n\n" + text)
    return extracted_results


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_every_row_measured_after_extraction(topology, spec, extracted):
    mine = [r for r in extracted if r.topology == topology]
    expect = corners.SHORT if topology in SIGNED else corners.SHORT[:1]
    assert [r.cond.tag for r in mine] == [c.tag for c in expect]
    missing = _unmeasured(spec, mine)
    assert not missing, f"{topology} extracted: rows not measured: {missing}"


@pytest.mark.parametrize("topology", SIGNED)
def test_signed_off_rival_meets_every_row_after_extraction(topology, spec, extracted):
    """The brief's bar: the laid-out block meets its figures after parasitic extraction, at tt and both
    extremes. The smallest such rival (WINNER) is the product's answer; the others' failing rows are printed."""
    passing, failing = _winners(spec, extracted)
    print("extracted, meet every row:", passing, " fail:", failing)
    assert topology in passing, f"{topology} fails after extraction: {failing.get(topology)}"
    mine = {r.cond.tag for r in extracted if r.topology == topology}
    assert mine == {c.tag for c in corners.SHORT}
    assert WINNER in SIGNED
