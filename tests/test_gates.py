"""Issue 12: every gate that turns a figure into a verdict, held at its edge, for each spec row, each side and
each kind of bad figure. One float step past the limit fails, one step inside passes, the limit itself passes
(the spec's ≤ / ≥); NaN, either infinity and a missing figure never pass. The gates: spec.Row, check.verdicts
and check.table, compare.build and compare.verdict (cell and winner), mc.table, datasheet.write and the TCAM
report. The figures are synthetic (no simulation); every limit comes from spec/mlsa.yaml through the fixture."""
import io
import math

import pytest

from chimla import ROOT, TOPOLOGIES, check, cli, compare, datasheet, mc
from chimla.corners import SHORT
from chimla.tcam import bench as tbench
from chimla.tcam.cli import report as tcam_report

AREAS = dict(strongarm=110.0, doubletail=117.0, dynbias=98.6)    # dynbias smallest, then strongarm
RIVAL = "dynbias"                    # the rival the edge is planted in: the winner while every row holds
AT = SHORT[2]                        # ff/-40 °C/1.98 V: one corner of three, not the typical one
MISSING = object()

# case -> expected verdict: True pass, False FAIL, None not measured
CASES = {"past": False, "inside": True, "at": True, "nan": False, "failing_inf": False, "passing_inf": False,
         "missing": None}


def _figure(row, case):
    """The figure of a case for a row; MISSING for no figure at all."""
    fail_side = math.inf if row.sense == "max" else -math.inf
    return {"past": lambda: math.nextafter(row.limit, fail_side),
            "inside": lambda: math.nextafter(row.limit, -fail_side),
            "at": lambda: row.limit,
            "nan": lambda: math.nan,
            "failing_inf": lambda: fail_side,
            "passing_inf": lambda: -fail_side,
            "missing": lambda: MISSING}[case]()


def _verdict_word(expected):
    return {True: "PASS", False: "FAIL", None: "n/m"}[expected]


EDGES = [(k, c) for k in check.ORDER for c in CASES]


def _results(spec, scale=0.5):
    """Every rival at CI's three corners, every row well inside its limit (`scale` of a max limit, 1/scale of a
    min limit), the area from AREAS."""
    def one(top, cond):
        f = {k: spec.rows[k].limit * (scale if spec.rows[k].sense == "max" else 1 / scale)
             for k in check.ORDER if k != "area"}
        f["area"] = AREAS[top]
        n = dict(runs=30, seed=1, offset_sigma_mv=f["offset"], offset_mean_mv=0.0,
                 margin_mv=f["margin"] * math.hypot(f["offset"], f["noise"]), slope_ps_dec=-100.0, noise_mean_mv=0.0,
                 delay_points=[(5.0, 1.0)], energy_points=[(5.0, 100.0)], offset_samples_mv=[0.0, 1.0],
                 noise_points=[])
        return check.Result(top, cond, f, n)
    return [one(t, c) for t in TOPOLOGIES for c in SHORT]


def _plant(results, key, value):
    r = next(r for r in results if r.topology == RIVAL and r.cond.tag == AT.tag)
    if value is MISSING:
        del r.figures[key]
    else:
        r.figures[key] = value
    return r


def _vcm(spec, sigma=None):
    """view -> rival -> a VCM record (both views hold the VCM condition)."""
    s = spec.rows["noise"].limit * 0.5 if sigma is None else sigma
    return {view: {t: dict(corner="tt_27C_1.8V", points=[dict(vcm=v, sigma_mv=s, fit_r2=0.99, unresolved=0,
                                                              period_s=3e-9, window_ns=1.4)
                                                         for v in spec.conditions["vcm_range_v"]])
                   for t in TOPOLOGIES} for view in compare.VIEWS}


def _edge_view(spec, key, case):
    """Both views passing everywhere, the edge figure planted in the extracted view of RIVAL at one corner (the
    area, a property of the drawn cell, in the areas both views share)."""
    by_view = {v: _results(spec) for v in compare.VIEWS}
    areas = dict(AREAS)
    value = _figure(spec.rows[key], case)
    if key == "area":
        if value is MISSING:
            del areas[RIVAL]
        else:
            areas[RIVAL] = value
        for v in compare.VIEWS:
            _plant(by_view[v], "area", value)
    else:
        _plant(by_view["extracted"], key, value)
        if key == "noise" and value is MISSING:
            # an extracted record without noise borrows the schematic's at the same corner; take that away too
            _plant(by_view["schematic"], key, value)
    return by_view, areas


def _line(text, *words):
    hits = [ln for ln in text.splitlines() if all(w in ln for w in words)]
    assert len(hits) == 1, f"{words}: {hits}"
    return hits[0]


# ---- spec.Row ---------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("key, case", EDGES)
def test_row_met_at_the_edge(spec, key, case):
    row = spec.rows[key]
    value = _figure(row, case)
    v = None if value is MISSING else value
    assert row.met(v) is (CASES[case] is True)
    assert row.passes(v) is row.met(v)                # the old name may never say otherwise
    assert row.judge([v]) is CASES[case]
    # a definite failure at one corner outranks a gap at another; a gap outranks passes
    assert row.judge([row.limit, v, None]) is (False if CASES[case] is False else None)


@pytest.mark.parametrize("value", ["5", True, False, [1.0], {}])
def test_row_met_refuses_what_is_not_a_number(spec, value):
    for row in spec.rows.values():
        assert row.met(value) is False


def test_row_judge_of_no_corner_is_not_measured(spec):
    assert all(row.judge([]) is None for row in spec.rows.values())


@pytest.mark.parametrize("key", check.ORDER)
def test_row_worst_ranks_any_non_finite_beyond_every_finite(spec, key):
    row = spec.rows[key]
    inside = _figure(row, "inside")
    for case in ("nan", "failing_inf", "passing_inf"):
        bad = _figure(row, case)
        pairs = [(inside, "a"), (bad, "b"), (row.limit, "c")]
        assert row.worst(pairs)[1] == "b"
    assert row.worst([(inside, "a"), (_figure(row, "past"), "b")])[1] == "b"


# ---- chimla check -----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("key, case", EDGES)
def test_check_table_at_the_edge(spec, key, case):
    res = _results(spec)
    _plant(res, key, _figure(spec.rows[key], case))
    expected = CASES[case]
    v = check.verdicts(spec, res)
    val, tag, passed = v[(RIVAL, key)]
    assert passed is expected
    if expected is False:
        assert tag == AT.tag                            # the worst corner is the planted one
    assert all(v[(t, k)][2] is True for t in TOPOLOGIES for k in check.ORDER if (t, k) != (RIVAL, key))
    text, ok = check.table(spec, res)
    assert _line(text, RIVAL, spec.rows[key].title).split()[-1] == _verdict_word(expected)
    assert ok is (expected is True)
    md = check.markdown(spec, res, "t", "schematic")
    assert ("Overall: every row passes." in md) is (expected is True)


# ---- chimla compare: the cell, the verdict, the winner ---------------------------------------------------------

@pytest.mark.parametrize("key, case", EDGES)
def test_compare_at_the_edge(spec, key, case):
    by_view, areas = _edge_view(spec, key, case)
    expected = CASES[case]
    t = compare.build(spec, by_view, areas, _vcm(spec))
    cell = t.cells[("extracted", RIVAL, key)]
    assert cell.passed is expected
    if expected is False and key != "area":
        assert cell.worst_corner == AT.tag
    # the same figures through check.table give the same verdict: the gates cannot disagree
    assert check.verdicts(spec, by_view["extracted"])[(RIVAL, key)][2] is expected
    v = compare.verdict(spec, t, "extracted")
    others = [x for x in TOPOLOGIES if x != RIVAL]
    assert sorted(v["passing"]) == sorted(others + ([RIVAL] if expected else []))
    # the smallest passing rival wins; with RIVAL out, the next smallest that passes
    assert v["winner"] == min(v["passing"], key=lambda x: areas[x])
    if key != "area":
        assert v["winner"] == (RIVAL if expected else "strongarm")
        borrowed_gone = key == "noise" and case == "missing"
        assert compare.verdict(spec, t, "schematic")["winner"] == ("strongarm" if borrowed_gone else RIVAL)
    if expected is not True:
        bad = v["failing"][RIVAL][key]
        assert bad["status"] == ("FAIL" if expected is False else "not measured")
        if case == "past":
            assert bad["beyond"] > 0 and bad["corner"] == ("layout" if key == "area" else AT.tag)
        assert f"{RIVAL} does not meet" in compare.verdict_text(spec, v)
    verdict_column = _line(compare.text_table(spec, t), RIVAL, spec.rows[key].title).split("|")[-1].split()
    assert _verdict_word(expected) in verdict_column


def test_nan_delay_at_one_corner_is_fail_in_compare_as_in_check(spec):
    """The bug the edge tests found: compare.build dropped NaN figures, so a NaN delay at ff beside passing tt
    and ss made the row PASS and its rival the winner while check.table said FAIL."""
    by_view = {v: _results(spec) for v in compare.VIEWS}
    _plant(by_view["extracted"], "delay", math.nan)
    t = compare.build(spec, by_view, AREAS, _vcm(spec))
    assert t.cells[("extracted", RIVAL, "delay")].passed is False
    assert compare.verdict(spec, t)["winner"] == "strongarm"
    text, ok = check.table(spec, by_view["extracted"])
    assert not ok and _line(text, RIVAL, spec.rows["delay"].title).split()[-1] == "FAIL"


def test_failing_row_stays_fail_when_another_corner_is_missing(spec):
    from chimla import results
    by_view = {v: _results(spec) for v in compare.VIEWS}
    _plant(by_view["extracted"], "energy", _figure(spec.rows["energy"], "past"))
    lost = next(r for r in by_view["extracted"] if r.topology == RIVAL and r.cond.tag == SHORT[0].tag)
    by_view["extracted"].remove(lost)
    by_view["extracted"].append(results.Missing(lost.topology, lost.cond, "extracted", "stale"))
    t = compare.build(spec, by_view, AREAS, _vcm(spec))
    assert t.cells[("extracted", RIVAL, "energy")].passed is False
    assert t.cells[("extracted", RIVAL, "delay")].passed is None
    assert compare.verdict(spec, t)["failing"][RIVAL]["energy"]["status"] == "FAIL"


def test_extracted_noise_not_measured_anywhere_is_not_a_pass(spec):
    # neither the extracted record nor the schematic one at that corner holds noise: nothing to borrow
    by_view = {v: _results(spec) for v in compare.VIEWS}
    for v in compare.VIEWS:
        _plant(by_view[v], "noise", MISSING)
    t = compare.build(spec, by_view, AREAS, _vcm(spec))
    assert t.cells[("extracted", RIVAL, "noise")].passed is None
    assert compare.verdict(spec, t)["winner"] == "strongarm"


@pytest.mark.parametrize("case", CASES)
def test_compare_vcm_row_at_the_edge(spec, case):
    row = spec.rows["noise"]
    value = _figure(row, case)
    vcm = _vcm(spec)
    if value is MISSING:
        del vcm["extracted"][RIVAL]
    else:
        vcm["extracted"][RIVAL]["points"][-1]["sigma_mv"] = value
    expected = CASES[case]
    t = compare.build(spec, {v: _results(spec) for v in compare.VIEWS}, AREAS, vcm)
    assert t.cells[("extracted", RIVAL, compare.VCM_ROW)].passed is expected
    assert t.cells[("schematic", RIVAL, compare.VCM_ROW)].passed is True          # the other view untouched
    assert compare.verdict(spec, t)["winner"] == (RIVAL if expected else "strongarm")
    if value is not MISSING:
        assert _line(compare.vcm_text(spec, vcm["extracted"], "extracted"), RIVAL).split()[-1] == \
            _verdict_word(expected)


# ---- make mc ----------------------------------------------------------------------------------------------------

def _mc_record(spec, top="strongarm"):
    o, m = spec.rows["offset"], spec.rows["margin"]
    return dict(view="extracted", topology=top, corner=AT.tag, runs=200, seed=1, value=o.limit / 2,
                sigma_mv=o.limit / 2, mean_mv=0.0, samples_mv=[], clipped=[], margin_sigma=m.limit * 2)


@pytest.mark.parametrize("key", ["offset", "margin"])
@pytest.mark.parametrize("case", CASES)
def test_mc_table_at_the_edge(spec, key, case):
    rec = _mc_record(spec)
    field = "value" if key == "offset" else "margin_sigma"
    value = _figure(spec.rows[key], case)
    if value is MISSING:
        del rec[field]
    else:
        rec[field] = value
    expected = CASES[case] is True
    text, ok = mc.table(spec, [_mc_record(spec, "doubletail"), rec])
    words = _line(text, "strongarm").split()
    offset_word, margin_word = words[7], words[9]
    assert (offset_word if key == "offset" else margin_word) == ("PASS" if expected else "FAIL")
    assert (margin_word if key == "offset" else offset_word) == "PASS"
    assert ok is expected


# ---- the datasheet ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("key, case", EDGES)
def test_datasheet_prints_the_verdict_at_the_edge(spec, key, case):
    by_view, areas = _edge_view(spec, key, case)
    expected = CASES[case]
    t = compare.build(spec, by_view, areas, _vcm(spec))
    verdicts = {v: compare.verdict(spec, t, v) for v in by_view}
    text = datasheet.write(spec, RIVAL, t, by_view, None, verdicts)
    cols = _line(text, f"| {spec.rows[key].title} |").split(" | ")
    extracted = cols[-1]
    assert f"**{_verdict_word(expected)}**" in extracted
    status = _line(text, "Specification status")
    if expected is True:
        assert "extracted: meets every row" in status
    else:
        assert f"extracted: does not meet {key} ({'FAIL' if expected is False else 'not measured'})" in status


# ---- the TCAM report -------------------------------------------------------------------------------------------

SEARCHES, ROWS = 64, 8
VREF = 0.9


def _exact_numerator(k, s):
    """m with m / s == k in floating point, so the margin the report divides out is exactly the edge figure."""
    m = k * s
    for _ in range(8):
        q = m / s
        if q == k:
            return m
        m = math.nextafter(m, math.inf if q < k else -math.inf)
    raise AssertionError(f"no float m with m/{s} == {k}")


def _tcam_results(margin_v, wrong=None, failure_line=True):
    """64 searches over 8 rows, row s % 8 a match and every other row one bit off. Every checked row sits
    margin_v from VREF (MISSING: the ML was not probed); `wrong` = (search, row) reads the opposite answer."""
    s = tbench.Setup(ROWS, ROWS, "strongarm")
    res = tbench.Result(setup=s, energy_j=[1e-13] * SEARCHES, wall_s=1.0)
    for i in range(SEARCHES):
        expected = "".join("1" if r == i % ROWS else "0" for r in range(ROWS))
        got = list(expected)
        rec = dict(line=i + 1, key="0" * ROWS, expected=expected, rows=[], vref=VREF)
        for r in range(ROWS):
            match = expected[r] == "1"
            row = dict(row=r, got=expected[r], expected=expected[r], n_mis=0 if match else 1, t_clkq=300e-12)
            if margin_v is not MISSING:
                row.update(v_ml=VREF + margin_v if match else VREF - margin_v, margin=margin_v,
                           v_ml_eval_min=VREF + margin_v)
                if not match:
                    row["t_ml"] = 200e-12
            rec["rows"].append(row)
        if wrong and wrong[0] == i:
            r = wrong[1]
            got[r] = "0" if got[r] == "1" else "1"
            rec["rows"][r]["got"] = got[r]
            if failure_line:
                res.failures.append(f"line {i + 1}: search {rec['key']} row {r}: expected "
                                    f"{'match' if expected[r] == '1' else 'miss'}, got "
                                    f"{'match' if got[r] == '1' else 'miss'}")
        rec["got"] = "".join(got)
        res.searches.append(rec)
    return [res], [("synthetic", [])]


def _sigmas(spec):
    return spec.rows["offset"].limit * 1e-3, spec.rows["noise"].limit * 1e-3


def _tcam(spec, margin_sigma, **kw):
    sos, sn = _sigmas(spec)
    sigma = math.hypot(sos, sn)
    margin_v = margin_sigma if margin_sigma is MISSING or not math.isfinite(margin_sigma) \
        else _exact_numerator(margin_sigma, sigma)
    results, pats = _tcam_results(margin_v, **kw)
    fg = tbench.figures(results, sos, sn)
    if margin_v is not MISSING and math.isfinite(margin_v):
        assert fg.margin_v / fg.sigma_v == margin_sigma         # the report sees exactly the edge figure
    out = io.StringIO()
    rc = tcam_report(results, pats, sos, sn, spec.rows["margin"], out=out)
    return rc, out.getvalue()


@pytest.mark.parametrize("case", CASES)
def test_tcam_margin_at_the_edge(spec, case):
    rc, text = _tcam(spec, _figure(spec.rows["margin"], case))
    expected = CASES[case] is True
    assert rc == (0 if expected else 1), text
    assert _line(text, "margin").rstrip().endswith("PASS" if expected else "FAIL")
    assert text.rstrip().splitlines()[-1].strip() == ("PASS" if expected else "FAIL")
    assert "0 wrong rows" in text


@pytest.mark.parametrize("failure_line", [True, False])
def test_tcam_one_wrong_row_in_64_searches_fails(spec, failure_line):
    """One row of one search answering wrongly fails the whole run, whether or not the bench also wrote a failure
    line for it: the report judges the rows it prints."""
    comfortable = spec.rows["margin"].limit * 2
    rc, text = _tcam(spec, comfortable)
    assert rc == 0 and f"{SEARCHES} searches, 0 wrong rows" in text
    rc, text = _tcam(spec, comfortable, wrong=(37, 5), failure_line=failure_line)
    assert rc == 1 and f"{SEARCHES} searches, 1 wrong rows" in text
    assert text.rstrip().splitlines()[-1].strip() == "FAIL"
    assert sum(ln.rstrip().endswith("FAIL") for ln in text.splitlines() if " search " in ln) == 1


@pytest.mark.parametrize("where", [0, -1])
def test_tcam_nan_margin_in_one_row_is_no_pass(spec, where):
    # wherever the unreadable row sits among the others, the margin is NaN and the run fails
    comfortable = spec.rows["margin"].limit * 2
    results, pats = _tcam_results(_exact_numerator(comfortable, math.hypot(*_sigmas(spec))))
    results[0].searches[where]["rows"][where]["margin"] = math.nan
    out = io.StringIO()
    assert tcam_report(results, pats, *_sigmas(spec), spec.rows["margin"], out=out) == 1
    assert _line(out.getvalue(), "margin").rstrip().endswith("FAIL")


def test_tcam_zero_sigma_is_refused(capsys):
    walk1 = str(ROOT / "tests" / "cases" / "walk1.txt")
    assert cli.main(["tcam", "--sigma-os", "0", "--sigma-n", "0", "--pattern", walk1]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "both 0" in err[0]


def test_tcam_zero_sigma_in_the_report_is_no_pass(spec):
    results, pats = _tcam_results(0.5)
    out = io.StringIO()
    assert tcam_report(results, pats, 0.0, 0.0, spec.rows["margin"], out=out) == 1
    assert _line(out.getvalue(), "margin").rstrip().endswith("FAIL")
