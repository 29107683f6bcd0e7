"""chimla size: the hand arithmetic is printed, repeatable, and the committed sizes are what it writes."""
import yaml

from chimla import ROOT, TOPOLOGIES, sizing


def test_size_is_repeatable_and_matches_committed(spec):
    for t in TOPOLOGIES:
        d1, r1 = sizing.size(t, spec)
        d2, r2 = sizing.size(t, spec)
        assert d1 == d2 and r1.lines == r2.lines
        committed = yaml.safe_load((ROOT / "sizes" / f"{t}.yaml").read_text())["devices"]
        assert committed == d1, f"sizes/{t}.yaml is stale: run 'chimla size'"


def test_arithmetic_is_shown(spec):
    d, r = sizing.size("dynbias", spec)
    text = "\n".join(r.lines)
    for needle in ("Cp =", "2*Ctail/Cp", "sigma_pair = 1.414", "2*Cp*VDD^2 - VDD*Cp*(VD1+VD2)", "noise:", "margin ="):
        assert needle in text
    assert d["CTAIL"]["w"] >= 2.0


def test_offset_estimate_follows_the_kit_slope(spec):
    # a pair at W=4, L=0.5 is about 3.8 mV in the kit (toolchain.md), the formula must agree within 30 %
    s = sizing.pair_sigma_mv(4.0, 0.5, 3.356)
    assert 3.8 / 1.3 < s < 3.8 * 1.3
