"""Noise versus common mode (the noise row's VCM condition): ML on INP, VREF on INN, at both ends of the spec's
VCM range and the nominal VREF, every rival at tt, on the schematic and on the extracted layout.
Here: the points are the spec's and each finite σ is a measurement (both tails reached, a good fit); whether
each meets the noise limit is held by tests/test_ledger.py against spec/unmet.yaml."""
import math

import pytest

from chimla import ROOT, TOPOLOGIES, report
from chimla import spec as specmod
from chimla.benches import noise

# the views CI holds the VCM condition in (spec/mlsa.yaml ci.vcm_views); chimla compare measures both
CI_VIEWS = specmod.load(ROOT / "spec" / "mlsa.yaml").ci["vcm_views"]


@pytest.mark.parametrize("view", CI_VIEWS)
@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_noise_measured_over_the_vcm_range(topology, view, spec, vcm_results):
    rec = vcm_results[view][topology]
    pts = sorted(rec["points"], key=lambda p: p["vcm"])
    print(f"\n{topology} {view}: " + "  ".join(
        f"VCM {p['vcm']:.2f} V {p['sigma_mv']:.3f}±{p['sigma_err_mv']:.3f} mV "
        f"({p['n_strobes']} strobes, {p['period_s'] * 1e9:g} ns period{', reused' if p.get('reused') else ''})"
        for p in pts))
    assert [round(p["vcm"], 6) for p in pts] == report.vcm_points(spec)
    lo, hi = spec.conditions["vcm_range_v"]
    assert pts[0]["vcm"] == lo and pts[-1]["vcm"] == hi and all(p["vinn"] == p["vcm"] for p in pts)
    for p in pts:
        where = f"{topology} {view} VCM {p['vcm']:.2f} V"
        if not math.isfinite(p["sigma_mv"]):
            # no σ: the strobes did not resolve in the spec's own cycle; an unmet figure, and the note says why
            assert p["unresolved"] > noise.MAX_UNRESOLVED * (p["n_strobes"] + p["unresolved"]) or p["note"], where
            continue
        assert p["unresolved"] <= noise.MAX_UNRESOLVED * (p["n_strobes"] + p["unresolved"]), f"{where}: {p['note']}"
        assert p["fit_r2"] > 0.9, f"{where}: poor CDF fit {p['points']}"
        # the sweep reaches both tails: σ is measured, not read off a flat or a step
        assert p["points"][0]["positive"] / p["points"][0]["n"] < 0.2, f"{where}: {p['points']}"
        assert p["points"][-1]["positive"] / p["points"][-1]["n"] > 0.8, f"{where}: {p['points']}"
