"""Noise bench: the device-noise sources agree with .noise, σ is measured (not injected), and Ctail/3 is caught."""
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from scipy import special

from chimla import TOPOLOGIES, faults, netlist
from chimla.benches import harness, noise

TT = harness.Conditions("tt", 27.0, 1.8)
# Static check tolerance on the in-band rms ratio (transient / .noise). The Welch estimate of a band power
# from K half-overlapping segments of a low-pass spectrum whose power sits in a few tens of bins has a relative
# spread of ~5 % in rms at t_run = 1 µs; the sources' own table is exact only at the calibration bias (Vbs = 0,
# |Vds| = VDD/2) while the pair in the circuit has Vbs < 0: 15 % covers both.
STATIC_TOL = 0.15


@pytest.fixture(scope="module")
def short_tt(spec, short_results):
    """The short-form noise record each rival's tt check measured (the same call, shared, not run twice)."""
    recs = {r.topology: r.notes["noise_record"] for r in short_results if r.cond.tag == TT.tag}
    assert set(recs) == set(TOPOLOGIES) and all(recs[t]["topology"] == t and recs[t]["vinn"] == spec.conditions[
        "vref_v"] for t in TOPOLOGIES)
    return recs


@pytest.fixture(scope="module")
def side(request, spec, short_tt):
    """This module's own simulations (the static check, σ at NT/2, the Ctail/3 fault) started together: three
    independent ngspice chains that would otherwise leave a core idle one after another (CHIMLA_JOBS still caps
    the processes). Only the selected tests' jobs start; each test takes its own result, so a failure is
    reported by the test it belongs to."""
    jobs = dict(
        test_static_check_trnoise_sources_match_dot_noise=lambda: noise.static_check(TT, t_run=1.0e-6),
        test_halving_nt_keeps_sigma=lambda: noise.nt_check("doubletail", spec, TT, base=short_tt["doubletail"]),
        test_planted_fault_ctail_third_pushes_noise_over_limit=lambda: noise.measure(
            "dynbias", spec, TT, devices=faults.ctail_third(netlist.load_sizes("dynbias"))))
    selected = {item.originalname for item in request.session.items}
    pool = ThreadPoolExecutor(max_workers=len(jobs))
    yield {name: pool.submit(job) for name, job in jobs.items() if name in selected}
    pool.shutdown(wait=True)


def test_signed_off_cell_is_untouched():
    # the bench copy adds sources; the cell the benches and LVS read stays the plain one
    for t in TOPOLOGIES:
        plain = netlist.cell_netlist(t, netlist.load_sizes(t))
        assert "trnoise" not in plain and "VNS_" not in plain and "BN_" not in plain


def test_static_check_trnoise_sources_match_dot_noise(side):
    r = side["test_static_check_trnoise_sources_match_dot_noise"].result()
    print(f"\nstatic check doubletail tt: transient {r['rms_tran_uv']:.1f} µV rms, .noise {r['rms_noise_uv']:.1f} µV "
          f"rms in {r['band_hz'][0]:.0e}..{r['band_hz'][1]:.0e} Hz, ratio {r['ratio']:.3f} (tolerance ±{STATIC_TOL})")
    assert 1.1 < r["v_din"] < 1.3, "the static bias search did not put the pre-amp in its live region"
    assert abs(r["ratio"] - 1) <= STATIC_TOL, (
        f"transient {r['rms_tran_uv']:.0f} µV rms against .noise {r['rms_noise_uv']:.0f} µV rms "
        f"in {r['band_hz'][0]:.0e}..{r['band_hz'][1]:.0e} Hz")


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_short_noise_is_a_measurement_at_tt(topology, spec, short_tt):
    """σ is measured, not read off a flat or a step; whether it meets the limit is the ledger's (test_ledger)."""
    r = short_tt[topology]
    print(f"\n{topology} tt: σ = {r['sigma_mv']:.3f} ± {r['sigma_err_mv']:.3f} mV rms over {r['n_strobes']} strobes "
          f"(seed {r['seed']}), limit {spec.rows['noise'].limit_text()}")
    # a strobe that lands within ~0.1 mV of the trip point may still be metastable 1.4 ns after CLK (the short
    # form's window): the bench's own rule allows MAX_UNRESOLVED of them before σ loses its meaning
    assert r["unresolved"] <= noise.MAX_UNRESOLVED * (r["n_strobes"] + r["unresolved"]), r["note"]
    assert r["fit_r2"] > 0.9, f"poor CDF fit: {r['points']}"
    # a real measurement: the sweep spans several σ, both tails are reached
    assert r["points"][0]["positive"] / r["points"][0]["n"] < 0.2
    assert r["points"][-1]["positive"] / r["points"][-1]["n"] > 0.8


def test_halving_nt_keeps_sigma(side):
    # the NT arm is the check's own tt record of the same bench (reused); only NT/2 is simulated here
    r = side["test_halving_nt_keeps_sigma"].result()
    print(f"\ndoubletail tt: σ {r['nt']['sigma_mv']:.3f} ± {r['nt']['sigma_err_mv']:.3f} mV at NT = "
          f"{r['nt']['nt_s']:g} s, {r['nt_half']['sigma_mv']:.3f} ± {r['nt_half']['sigma_err_mv']:.3f} mV at NT/2, "
          f"z = {r['z']:.2f}")
    assert r["z"] < 3, (f"σ {r['nt']['sigma_mv']:.3f} ± {r['nt']['sigma_err_mv']:.3f} at NT = {r['nt']['nt_s']:g} s, "
                        f"{r['nt_half']['sigma_mv']:.3f} ± {r['nt_half']['sigma_err_mv']:.3f} at NT/2")


def test_planted_fault_ctail_third_pushes_noise_over_limit(spec, short_tt, side):
    nominal = short_tt["dynbias"]
    bad = side["test_planted_fault_ctail_third_pushes_noise_over_limit"].result()
    assert not bad["passes"] and bad["sigma_mv"] > spec.rows["noise"].limit, bad.get("note")
    if math.isfinite(bad["sigma_mv"]):
        # it is the fault that raises σ, not the spread of the estimate
        z = (bad["sigma_mv"] - nominal["sigma_mv"]) / math.hypot(bad["sigma_err_mv"], nominal["sigma_err_mv"])
        assert z > 2, f"Ctail/3: σ {bad['sigma_mv']:.3f} against {nominal['sigma_mv']:.3f} mV nominal (z = {z:.1f})"
    else:
        # measured at tt: with a third of Ctail the pre-amp quenches before DIN/DIP release the latch, so the
        # strobes stay unresolved (no σ can be fitted); the noise row fails on that, and the note says why
        assert bad["unresolved"] > 0 and "unresolved" in bad["note"]


def test_cdf_fit_is_unbiased_and_its_error_is_honest():
    # synthetic decision counts of the short form's own sweep (its points and strobes, ±2.2 × 0.7 mV) at a known
    # σ: the fit's mean must sit on σ and its stated error must predict the spread of repeated fits (a fit that
    # reads low, or an error that is too small, makes the NT/2 check and the limit check fail by chance)
    rng = np.random.default_rng(7)
    n_pts, n = noise.SHORT["n_points"], noise.SHORT["n_cycles"]
    dv = np.linspace(-noise.SPAN, noise.SPAN, n_pts) * noise.SHORT["sigma_guess"]
    for sigma in (0.4e-3, 0.8e-3):
        fits = []
        for _ in range(300):
            p = special.ndtr((dv - rng.uniform(-0.2e-3, 0.2e-3)) / sigma)
            fits.append(noise.fit_cdf(dv, rng.binomial(n, p), np.full(n_pts, n), noise.SHORT["sigma_guess"]))
        s = np.array([f["sigma"] for f in fits])
        err = np.array([f["sigma_err"] for f in fits])
        assert abs(s.mean() / sigma - 1) < 0.03, f"σ {sigma * 1e3:g} mV read {s.mean() * 1e3:.3f} mV on average"
        assert 0.8 < s.std() / err.mean() < 1.25, f"spread {s.std() * 1e3:.3f} mV, stated {err.mean() * 1e3:.3f} mV"


def test_pooled_runs_add_their_counts(spec):
    rec = dict(points=[dict(dvin_mv=x, positive=k, n=36) for x, k in zip((-1.0, 0.0, 1.0), (2, 18, 34))],
               n_strobes=108, unresolved=0, strobes_per_point=36, sim_s=1.0, attempts=1, window_ns=1.4, note="")
    more = dict(rec, points=[dict(p, positive=p["positive"] * 3, n=108) for p in rec["points"]], n_strobes=324,
                strobes_per_point=108)
    pooled = noise._pool(noise._fit_record(dict(rec), spec, 0.7e-3), noise._fit_record(more, spec, 0.7e-3), spec,
                         0.7e-3)
    assert [p["n"] for p in pooled["points"]] == [144] * 3 and pooled["n_strobes"] == 432
    assert pooled["sigma_err_mv"] < 0.6 * noise._fit_record(dict(rec), spec, 0.7e-3)["sigma_err_mv"]


def test_window_period_holds_the_delay_within_the_spec_period():
    # a cell slower than the 1.4 ns short window gets a period whose window holds 1.25x its CLK-Q
    p = noise._window_period(3.19e-9, 3e-9, 10e-9)
    assert p / 2 - 0.1e-9 >= 1.25 * 3.19e-9 and p <= 10e-9
    assert noise._window_period(0.5e-9, 3e-9, 10e-9) == 3e-9           # never shorter than the short form's
    assert noise._window_period(math.inf, 3e-9, 10e-9) == 10e-9        # unresolved: the spec's own window
    assert noise._window_period(6e-9, 3e-9, 10e-9) == 10e-9
