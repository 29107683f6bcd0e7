"""chimla compare: the verdict follows from the measured table; stale results are never reused; bad --out is one
error line. The last test runs compare in CI on the short-form data (the check's own schematic results, reused
through the result store, plus the extracted cells at tt) and prints its table."""
import copy
import math

import pytest

from chimla import TOPOLOGIES, check, cli, compare, report, results
from chimla.benches.harness import Conditions
from chimla.corners import SHORT

TT = Conditions("tt", 27.0, 1.8)
AREAS = dict(strongarm=110.0, doubletail=117.0, dynbias=98.6)


def _synthetic(spec, scale=0.5):
    """A result set in which every row sits at `scale` of its limit (the margin at 1/scale of its minimum)."""
    def res(top, cond):
        f = {k: spec.rows[k].limit * (scale if spec.rows[k].sense == "max" else 1 / scale)
             for k in check.ORDER if k != "area"}
        n = dict(runs=30, seed=1, offset_sigma_mv=f["offset"], margin_mv=f["margin"] * math.hypot(f["offset"], f["noise"]),
                 slope_ps_dec=-100.0, noise_mean_mv=0.0, delay_points=[(5.0, 1.0)], energy_points=[(5.0, 100.0)],
                 offset_samples_mv=[0.0, 1.0], noise_points=[])
        return check.Result(top, cond, f, n)
    return {v: [res(t, c) for t in TOPOLOGIES for c in SHORT] for v in compare.VIEWS}


def _vcm(spec, sigma):
    return {view: {t: dict(corner=TT.tag, points=[dict(vcm=v, sigma_mv=sigma, fit_r2=0.99, unresolved=0,
                                                       period_s=3e-9, window_ns=1.4)
                                                  for v in spec.conditions["vcm_range_v"]])
                   for t in TOPOLOGIES} for view in compare.VIEWS}


def _verdict(spec, by_view, vcm_sigma=0.5):
    t = compare.build(spec, by_view, AREAS, _vcm(spec, vcm_sigma))
    return t, compare.verdict(spec, t, "extracted")


def test_smallest_passing_rival_wins(spec):
    t, v = _verdict(spec, _synthetic(spec))
    assert v["passing"] == sorted(TOPOLOGIES, key=AREAS.get)
    assert v["winner"] == "dynbias" and v["margin_um2"] == pytest.approx(110.0 - 98.6)


def _step(row, past: bool):
    """One float step past the row's limit (past) or one step inside it."""
    fail_side = math.inf if row.sense == "max" else -math.inf
    return math.nextafter(row.limit, fail_side if past else -fail_side)


@pytest.mark.parametrize("row", [k for k in check.ORDER if k != "area"])
def test_planted_failing_row_removes_the_winner(spec, row):
    """One row of the smallest rival one float step past its limit, at one corner, after extraction: it is not
    the winner, the next smallest passing rival is. At the limit and one step inside it still wins."""
    limit = spec.rows[row].limit
    for value, wins in ((_step(spec.rows[row], past=False), True), (limit, True),
                        (_step(spec.rows[row], past=True), False)):
        by_view = _synthetic(spec)
        bad = next(r for r in by_view["extracted"] if r.topology == "dynbias" and r.cond.tag.startswith("ss"))
        bad.figures[row] = value
        t, v = _verdict(spec, by_view)
        cell = t.cells[("extracted", "dynbias", row)]
        assert cell.passed is wins and cell.passed == spec.rows[row].met(cell.worst)   # the spec's verdict
        assert v["winner"] == ("dynbias" if wins else "strongarm")
        assert ("dynbias" in v["passing"]) is wins
        if not wins:
            assert cell.worst == value and cell.worst_corner == bad.cond.tag
            assert row in v["failing"]["dynbias"] and v["failing"]["dynbias"][row]["beyond"] > 0
            assert "dynbias does not meet" in compare.verdict_text(spec, v)


def test_area_over_limit_and_vcm_fail_are_rows_too(spec):
    by_view = _synthetic(spec)
    area = spec.rows["area"]
    # strongarm (110) would win with dynbias out; put dynbias one step over the area limit and at it
    t = compare.build(spec, by_view, {**AREAS, "dynbias": _step(area, past=True)}, _vcm(spec, 0.5))
    v = compare.verdict(spec, t)
    assert v["winner"] == "strongarm" and v["failing"]["dynbias"]["area"]["status"] == "FAIL"
    t = compare.build(spec, by_view, {**AREAS, "dynbias": area.limit}, _vcm(spec, 0.5))
    assert "dynbias" in compare.verdict(spec, t)["passing"]
    t, v = _verdict(spec, by_view, vcm_sigma=_step(spec.rows["noise"], past=True))
    assert v["winner"] is None and all(compare.VCM_ROW in bad for bad in v["failing"].values())
    t, v = _verdict(spec, by_view, vcm_sigma=spec.rows["noise"].limit)
    assert v["winner"] == "dynbias"


def test_missing_corner_is_not_a_pass(spec):
    by_view = _synthetic(spec)
    lost = by_view["extracted"].pop(0)
    by_view["extracted"].append(results.Missing(lost.topology, lost.cond, "extracted", "stale"))
    t, v = _verdict(spec, by_view)
    assert lost.topology not in v["passing"] and lost.topology in v["failing"]


def test_no_winner_names_rows_and_distance(spec):
    t, v = _verdict(spec, _synthetic(spec, scale=1.1))
    assert v["winner"] is None
    energy = v["failing"]["dynbias"]["energy"]
    assert energy["beyond_pct"] == pytest.approx(10.0) and energy["limit"] == spec.rows["energy"].limit


def test_stale_record_is_rerun_not_reused(spec, tmp_path, monkeypatch):
    monkeypatch.setattr(results, "STORE", tmp_path)
    text = {"v": "* cell A\n"}
    monkeypatch.setattr(results, "cell_text", lambda t, view: text["v"])
    calls = []
    make = lambda: calls.append(1) or {"x": len(calls)}
    assert results.record("probe", "dynbias", "schematic", spec, TT, make, runs=1)["x"] == 1
    assert results.record("probe", "dynbias", "schematic", spec, TT, make, runs=1)["x"] == 1   # fresh: reused
    text["v"] = "* cell B: sizes changed\n"
    miss = results.record("probe", "dynbias", "schematic", spec, TT, make, rerun=False, runs=1)
    assert isinstance(miss, results.Missing) and "stale" in miss.why
    assert results.record("probe", "dynbias", "schematic", spec, TT, make, runs=1)["x"] == 2   # re-run


def test_report_files_from_a_result_set(spec, tmp_path):
    by_view = _synthetic(spec)
    g = dict(by_view=by_view, areas=AREAS, vcm=_vcm(spec, 0.5), mc={}, signoff={})
    a = report.analyse(spec, g)
    files = report.write(spec, tmp_path, g, a, report.terminal(spec, a), 1.0)
    names = {f.name for f in files}
    assert {"compare.md", "compare.json", "cdf.png", "energy.png", "delay.png", "vcm.png", "offset_hist.png"} <= names
    assert all(f"datasheet_{t}.md" in names for t in TOPOLOGIES)
    assert "dynbias wins" in (tmp_path / "compare.md").read_text()
    assert not [p for p in tmp_path.iterdir() if p.name.startswith(".")]     # no scratch left behind


def test_unwritable_out_is_one_line_exit_2(tmp_path, capsys):
    blocker = tmp_path / "file"
    blocker.write_text("")
    assert cli.main(["compare", "--out", str(blocker / "sub"), "--cached-only"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("chimla: error: cannot write to --out")


def test_compare_on_the_short_form(spec, short_results, extracted_results, vcm_results):
    """CI: the check's schematic figures (reused, not re-simulated), the extracted cells (the winner at the
    three short corners, the others at tt) and the noise over VCM, as the compare table; every row, the VCM
    condition included, is measured and its verdict is the spec row's."""
    from chimla import layout
    ext = extracted_results
    areas = {t: layout.area_um2(t) for t in TOPOLOGIES}
    by_view = {"schematic": short_results, "extracted": ext}
    table = compare.build(spec, by_view, areas, vcm_results)
    verdicts = {v: compare.verdict(spec, table, v) for v in by_view}
    print("\n" + compare.text_table(spec, table) + "\n\n" + compare.notes_text(spec, table) + "\n\n"
          + compare.paper_text(compare.paper(by_view)) + "\n\n"
          + "\n".join(compare.verdict_text(spec, v) for v in verdicts.values()))
    for (view, top, key), c in table.cells.items():
        if key == compare.VCM_ROW and view not in spec.ci["vcm_views"]:
            assert c.passed is None                 # not in CI's plan: compare measures it, CI does not
            continue
        assert c.passed is not None, f"{view} {top} {key}: not measured ({c.note})"
        row = spec.rows["noise" if key == compare.VCM_ROW else key]
        assert c.passed == row.met(c.worst), f"{view} {top} {key}"
    sch_ok = {t for t in TOPOLOGIES if all(table.cells[("schematic", t, k)].passed for k in check.ORDER)}
    assert set(verdicts["schematic"]["passing"]) <= sch_ok
