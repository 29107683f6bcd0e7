"""Noise versus common mode (issue 3's vcm bench): ML on INP, VREF on INN, at both ends of the spec's VCM range,
its centre and the nominal VREF, every rival at tt on the schematic, each point held to the noise limit."""
import math

import pytest

from chimla import TOPOLOGIES, report
from chimla.benches import noise


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_noise_within_limit_over_the_vcm_range(topology, spec, vcm_results):
    rec = vcm_results[topology]
    pts = sorted(rec["points"], key=lambda p: p["vcm"])
    print(f"\n{topology}: " + "  ".join(
        f"VCM {p['vcm']:.2f} V {p['sigma_mv']:.3f}±{p['sigma_err_mv']:.3f} mV "
        f"({p['n_strobes']} strobes, {p['period_s'] * 1e9:g} ns period{', reused' if p.get('reused') else ''})"
        for p in pts))
    assert [round(p["vcm"], 6) for p in pts] == report.vcm_points(spec)
    lo, hi = spec.conditions["vcm_range_v"]
    assert pts[0]["vcm"] == lo and pts[-1]["vcm"] == hi and all(p["vinn"] == p["vcm"] for p in pts)
    limit = spec.rows["noise"].limit
    for p in pts:
        where = f"{topology} VCM {p['vcm']:.2f} V"
        assert math.isfinite(p["sigma_mv"]), f"{where}: {p['note']}"
        assert p["sigma_mv"] <= limit, (f"{where}: σ = {p['sigma_mv']:.3f} ± {p['sigma_err_mv']:.3f} mV over "
                                        f"{p['n_strobes']} strobes (seed {p['seed']}, fit R² {p['fit_r2']:.2f}) "
                                        f"> {limit} mV")
        assert p["unresolved"] <= noise.MAX_UNRESOLVED * (p["n_strobes"] + p["unresolved"]), f"{where}: {p['note']}"
        assert p["fit_r2"] > 0.9, f"{where}: poor CDF fit {p['points']}"
        # the sweep reaches both tails: σ is measured, not read off a flat or a step
        assert p["points"][0]["positive"] / p["points"][0]["n"] < 0.2, f"{where}: {p['points']}"
        assert p["points"][-1]["positive"] / p["points"][-1]["n"] > 0.8, f"{where}: {p['points']}"
    assert rec["passes"] and rec["worst_sigma_mv"] <= limit
