"""The one list of unmet figures (`chimla unmet`): the committed ledger spec/unmet.yaml is held to the
measurements both ways, the brief's checklist spec/brief_items.yaml names every item of the brief with tests
that exist, and the list's own gates trip at their edges."""
import math
import re
import subprocess
import sys

import pytest

from chimla import ROOT, TOPOLOGIES, cli, corners, report, unmet
from chimla.errors import ChimlaError
from chimla.spec import VIEWS

CASES = ROOT / "tests" / "cases"
BRIEF = ROOT.parent / "shared" / "reference" / "brief.txt"
TT = corners.SHORT[0]


@pytest.fixture(scope="module")
def ledger():
    return unmet.load_ledger()


def _view_figures(request, spec, view):
    """The figures CI holds in one view, from the session's fixtures (each view pulls only its own)."""
    if view == unmet.LAYOUT:
        by_view, vcm, areas = {}, {}, request.getfixturevalue("areas")
    else:
        res = request.getfixturevalue("short_results" if view == "schematic" else "extracted_results")
        by_view, vcm, areas = {view: res}, {view: request.getfixturevalue(f"vcm_{view}")}, {}
    return [f for f in unmet.from_results(spec, by_view, vcm, areas, corners.SHORT) if f.view == view and f.held]


@pytest.mark.parametrize("view", [*VIEWS, unmet.LAYOUT])
def test_ledger_holds_exactly_the_unmet_figures(view, request, spec, ledger):
    """A figure that fails and is not in spec/unmet.yaml fails CI; a ledger row whose figure now passes (or
    that CI no longer holds) fails CI until it is removed: the ledger is always exactly what is unmet."""
    figs = _view_figures(request, spec, view)
    mine = [e for e in ledger if e.view == view]
    shown = unmet.lines(spec, figs, mine, [], {})
    print(f"\n{view}: {len(figs)} figures held, {len(shown)} not met\n" + "\n".join(shown))
    # six rows a corner, and the VCM points other than VREF (VCM = VREF is the tt corner's own noise figure) where
    # CI's plan holds the VCM condition
    n_vcm = len(report.vcm_points(spec)) - 1 if view in spec.ci["vcm_views"] else 0
    n_cond = len(corners.SHORT) * 6 + n_vcm if view != unmet.LAYOUT else 1
    assert len(figs) == len(TOPOLOGIES) * n_cond
    unlisted, stale = unmet.hold(spec, figs, mine)
    assert not unlisted, "unmet and not in spec/unmet.yaml:\n" + "\n".join(
        f"  {' '.join(f.key)}: {f.value if f.value is not None else f.why}" for f in unlisted)
    assert not stale, "in spec/unmet.yaml but met (or not held): remove\n" + "\n".join(
        f"  {' '.join(e.key)}" for e in stale)


def test_the_list_reads_back_what_ci_measured(spec, short_results, extracted_results, vcm_results, areas):
    """`chimla unmet` reads the result store; it must see exactly the figures the tests held."""
    held = unmet.from_results(spec, {"schematic": short_results, "extracted": extracted_results}, vcm_results,
                              areas, corners.SHORT)
    assert all(f.why.startswith("not held by CI") for f in held if not f.held)
    stored = unmet.from_store(spec)
    assert [(f.key, f.value) for f in stored] == [(f.key, f.value) for f in held]


# ---- the list's gates at their edges ---------------------------------------------------------------------

def _fig(row, value, view="extracted", cond=None):
    return unmet.Figure("dynbias", view, cond or TT.tag, row, value)


def _entry(f):
    return unmet.Entry(f.rival, f.view, f.condition, f.row, "x", None, "", None)


@pytest.mark.parametrize("row", ["noise", "offset", "delay", "energy", "kickback", "area", "margin"])
def test_a_figure_one_step_past_its_limit_is_unmet(spec, row):
    r = spec.rows[row]
    past = math.nextafter(r.limit, math.inf if r.sense == "max" else -math.inf)
    inside = math.nextafter(r.limit, -math.inf if r.sense == "max" else math.inf)
    assert unmet.met(spec, _fig(row, r.limit)) and unmet.met(spec, _fig(row, inside))
    assert not unmet.met(spec, _fig(row, past))
    for bad in (math.nan, math.inf, -math.inf, None):       # no decision, no figure: never met, either side
        assert not unmet.met(spec, _fig(row, bad))
    # held both ways: unlisted and failing is caught; listed and met is caught
    unlisted, stale = unmet.hold(spec, [_fig(row, past)], [])
    assert [f.row for f in unlisted] == [row] and not stale
    unlisted, stale = unmet.hold(spec, [_fig(row, r.limit)], [_entry(_fig(row, r.limit))])
    assert not unlisted and len(stale) == 1
    unlisted, stale = unmet.hold(spec, [_fig(row, past)], [_entry(_fig(row, past))])
    assert not unlisted and not stale
    line = unmet.lines(spec, [_fig(row, past)], [], [], {})
    assert len(line) == 1 and "NOT IN spec/unmet.yaml" in line[0]


def test_an_unmeasured_figure_is_printed(spec):
    f = unmet.Figure("strongarm", "extracted", TT.tag, "noise", None, "stale: netlist changed")
    assert not unmet.met(spec, f)
    assert unmet.lines(spec, [f], [], [], {}) == [
        f"figure  strongarm  extracted {TT.tag:27s} noise    not measured: stale: netlist changed"]


def test_missing_records_become_unmeasured_figures(spec):
    from chimla.results import Missing
    lost = [Missing(t, c, "extracted", "not measured") for t in TOPOLOGIES for c in corners.SHORT]
    figs = unmet.from_results(spec, {"extracted": lost}, {}, {}, corners.SHORT)
    ext = [f for f in figs if f.view == "extracted"]
    assert ext and all(f.value is None for f in ext)
    assert len(ext) == len(TOPOLOGIES) * (len(corners.SHORT) * 6 + 1)      # + the VCM record, not measured
    assert all(f.held == ("extracted" in spec.ci["vcm_views"]) for f in ext if f.condition.startswith("tt VCM"))
    assert len([f for f in figs if f.view == unmet.LAYOUT and f.value is None]) == len(TOPOLOGIES)


# ---- the ledger file ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("case,needle", [
    ("unmet_malformed.yaml", "not valid YAML"),
    ("unmet_no_list.yaml", "needs an 'unmet' list"),
    ("unmet_unknown_rival.yaml", "unknown rival 'flash'"),
    ("unmet_twice.yaml", "listed twice"),
    ("unmet_two_attempts.yaml", "needs 3 recorded attempts, got 2"),
    ("unmet_no_analysis.yaml", "needs 'analysis', the path of a committed doc"),
])
def test_bad_ledger_is_one_error(case, needle):
    with pytest.raises(ChimlaError, match=re.escape(needle)):
        unmet.load_ledger(CASES / case)


def test_out_of_reach_with_three_attempts_loads():
    [e] = unmet.load_ledger(CASES / "unmet_out_of_reach.yaml")
    assert len(e.out_of_reach["attempts"]) == unmet.ATTEMPTS_OUT_OF_REACH


def test_cli_bad_ledger_is_one_line_exit_2(monkeypatch, capsys):
    monkeypatch.setattr(unmet, "LEDGER", CASES / "unmet_unknown_rival.yaml")
    assert cli.main(["unmet"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("chimla: error: ledger") and "flash" in err[0]


# ---- the brief's checklist ---------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def items():
    return unmet.load_items()


def _brief_lists() -> dict:
    """The brief's bulleted lists by the section names the checklist uses: name -> number of bullets."""
    if not BRIEF.is_file():
        pytest.fail(f"the brief is not at {BRIEF} (CI clones beside ../shared)")
    heads = {"Specification": "spec", "The benches also produce": "benches", "Phase 2 adds": "phase2",
             "Planted faults that must fail": "faults"}
    out, cur = {}, None
    for line in BRIEF.read_text().splitlines():
        if line.rstrip().endswith(":") and not line.startswith("- "):
            # a list's lead-in closes its paragraph: "... The benches also produce:"
            cur = next((v for k, v in heads.items() if k in line), None)
        elif line.startswith("- ") and cur:
            out[cur] = out.get(cur, 0) + 1
        elif line.strip() and cur and not line.startswith("- "):
            cur = None
    return out


def test_checklist_names_every_bullet_of_the_brief(items, spec):
    lists = _brief_lists()
    assert set(lists) == {"spec", "benches", "phase2", "faults"}, lists
    for name, n in lists.items():
        for k in range(1, n + 1):
            assert [i for i in items if i.section == f"{name}#{k}"], f"no checklist item for the brief's {name} #{k}"
    # the specification bullets are the spec rows, one each
    assert lists["spec"] == len(spec.rows)


def test_checklist_tests_exist(items):
    """A renamed or deleted test must not leave an item proven by nothing."""
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider"],
                       cwd=ROOT, capture_output=True, text=True)
    nodes = {line.strip() for line in p.stdout.splitlines() if "::" in line}
    assert nodes, p.stdout[-2000:] + p.stderr[-2000:]
    for it in items:
        for t in it.tests:
            assert any(n == t or n.startswith(t + "[") for n in nodes), f"{it.id}: no test {t}"


def test_item_status_reads_the_junit_report(tmp_path):
    xml = tmp_path / "junit.xml"
    xml.write_text('<testsuites><testsuite name="pytest">'
                   '<testcase classname="tests.test_a" name="test_ok[x]"/>'
                   '<testcase classname="tests.test_a" name="test_ok[y]"/>'
                   '<testcase classname="tests.test_a" name="test_bad"><failure message="no"/></testcase>'
                   '<testcase classname="tests.test_a" name="test_err"><error message="no"/></testcase>'
                   '</testsuite></testsuites>')
    out = unmet.junit_outcomes(xml)
    item = lambda *t: unmet.Item("x", "s", "w", True, t, None)
    assert unmet.item_status(item("tests/test_a.py::test_ok"), out) == ""
    assert "failed" in unmet.item_status(item("tests/test_a.py::test_ok", "tests/test_a.py::test_bad"), out)
    assert "failed" in unmet.item_status(item("tests/test_a.py::test_err"), out)
    assert "did not run" in unmet.item_status(item("tests/test_a.py::test_gone"), out)
    assert "no test report" in unmet.item_status(item("tests/test_a.py::test_ok"), None)
    assert unmet.item_status(unmet.Item("x", "s", "w", False, (), 12), out) == "not built"
    assert unmet.junit_outcomes(tmp_path / "none.xml") is None


def test_unbuilt_items_are_printed(items, spec):
    shown = unmet.lines(spec, [], [], items, {})
    unbuilt = [i for i in items if not i.built]
    assert unbuilt, "the brief's phase 2 is not built: the checklist must say so"
    for i in unbuilt:
        assert any(line.startswith(f"brief   {i.id} ") and "not built" in line for line in shown)
