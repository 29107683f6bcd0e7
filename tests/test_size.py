"""chimla size: the hand arithmetic is printed and redone here from what is printed, it is repeatable, and the
committed sizes are what it writes."""
import math
import re

import pytest
import yaml

from chimla import ROOT, TOPOLOGIES, sizing


def test_size_is_repeatable_and_matches_committed(spec):
    for t in TOPOLOGIES:
        d1, r1 = sizing.size(t, spec)
        d2, r2 = sizing.size(t, spec)
        assert d1 == d2 and r1.lines == r2.lines
        committed = yaml.safe_load((ROOT / "sizes" / f"{t}.yaml").read_text())["devices"]
        assert committed == d1, f"sizes/{t}.yaml is stale: run 'chimla size'"


# ---- the printed arithmetic, redone from the printed inputs, tech/sky130.yaml and the spec --------------------
# Every printed number is rounded; a recomputation is allowed to differ by what that rounding can explain (each
# rounded input moved by half its last printed digit, plus half a digit of the printed result), not more. So a
# formula that prints one thing and computes another fails.

N = r"(-?\d+(?:\.\d+)?)"
TECH = yaml.safe_load((ROOT / "tech" / "sky130.yaml").read_text())


def _half_digit(text: str) -> float:
    return 0.5 * 10.0 ** -(len(text.split(".")[1]) if "." in text else 0)


def _agrees(f, args, printed: str):
    """f at the inputs (a str is a printed, rounded number; a float is exact) against the printed result."""
    x = [float(a) for a in args]
    got = f(*x)
    slack = _half_digit(printed)
    for i, a in enumerate(args):
        if isinstance(a, str):
            for step in (-_half_digit(a), _half_digit(a)):
                moved = list(x)
                moved[i] += step
                slack += abs(f(*moved) - got) / 2
    slack = slack * 1.001 + 1e-12
    assert abs(got - float(printed)) <= slack, f"recomputed {got:.6g}, printed {printed} (slack {slack:.3g})"


def _find(pattern, text):
    m = re.search(pattern, text)
    assert m, f"not printed: {pattern}"
    return m.groups()


def _geom(w, l):
    m = TECH["mismatch"]
    f = lambda c, x: c[0] * c[1] / x + c[2]                   # noqa: E731
    return f(m["geom_l"], l) * f(m["geom_w"], w) * f(m["geom_wl"], w * l)


def _pair_sigma(w, l, avt):
    return math.sqrt(2) * avt / math.sqrt(w * l) * _geom(w, l)


def _cp(text):
    """Each printed Cp term recomputed from its device size and the tech junction/overlap/oxide figures; Cp is
    their sum."""
    j, cov, cox = TECH["junction"], TECH["overlap"]["cov_ff_um"], TECH["oxide"]["cox_ff_um2"]
    ext = j["diff_ext_um"]
    line = _find(r"\n   (Cdb\(M1 .*wire " + N + r")\n", text)[0]
    assert f"drain {ext:g} um long" in text
    widths, terms = {}, []
    for kind, name, w, gw, gl, v in re.findall(r"(Cdb|Cgd|Cg)\((\w+)(?: W=" + N + r"| " + N + "/" + N + r")?\) " + N,
                                             line):
        if kind == "Cdb":
            widths[name] = w
            _agrees(lambda w: j["cj_ff_um2"] * w * ext + j["cjsw_ff_um"] * (2 * ext + w), [w], v)
        elif kind == "Cgd":
            _agrees(lambda w: cov * w, [widths[name]], v)
        else:
            _agrees(lambda w, l: cox * w * l + 2 * cov * w, [gw, gl], v)
        terms.append(v)
    wire = _find(r"wire " + N + r"\n", text + "\n")[0]
    assert float(wire) == float(_find(r"Cox [\d.]+ fF/um2, wire " + N + " fF", text)[0])
    cp = _find(r"\n   Cp = " + N + " fF", text)[0]
    terms.append(wire)
    _agrees(lambda *t: sum(t), terms, cp)
    return cp


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_shared_arithmetic_recomputes(topology, spec):
    """The input pair's AVT/sqrt(WL) sigma, Cp from its terms, the pre-amp's 2*Cp*VDD^2 and the hand verdicts,
    in each rival's printed analysis."""
    d, r = sizing.size(topology, spec)
    text = "\n".join(r.lines)
    vdd = float(spec.conditions["vdd_v"])
    share, limit, budget = _find(r"offset budget " + N + " x " + N + " mV = " + N + " mV", text)
    assert float(limit) == spec.rows["offset"].limit
    _agrees(lambda a, b: a * b, [share, limit], budget)
    w, l, geom, avt, wl, geom2, sigma = _find(
        r"geom\(" + N + "," + N + r"\) = " + N + r";  sigma_pair = 1\.414 \* " + N + r" / sqrt\(" + N + r"\) \* "
        + N + " = " + N + " mV", text)
    assert float(avt) == TECH["mismatch"]["avt_n_mv_um"] and geom == geom2
    assert (float(w), float(l)) == (d["M1"]["w"], d["M1"]["l"])
    _agrees(lambda w, l: w * l, [w, l], wl)
    _agrees(_geom, [w, l], geom)
    _agrees(lambda a, x, g: math.sqrt(2) * a / math.sqrt(x) * g, [avt, wl, geom], sigma)
    # the search printed beside it: the first 0.05 um step from 0.42 meeting the budget, rounded up to 0.25 um
    first, s_first, w3 = _find(r"W from 0\.42 um in 0\.05 um steps to the first meeting the budget, " + N + " um \\("
                               + N + r" mV\), rounded up to the 0\.25 um grid: W = " + N + " um", text)
    assert w3 == w
    _agrees(lambda x: _pair_sigma(x, float(l), float(avt)), [first], s_first)
    assert _pair_sigma(float(first), float(l), float(avt)) <= float(budget)
    assert float(first) == 0.42 or _pair_sigma(float(first) - 0.05, float(l), float(avt)) > float(budget)
    assert float(w) == math.ceil(float(first) * 4) / 4
    cp = _cp(text)
    e2 = _find(r"2\*Cp\*VDD\^2(?: - VDD\*Cp\*\(VD1\+VD2\))? = (?:2\*[\d.]+\*[\d.]+\^2 = )?" + N, text)[0]
    _agrees(lambda c: 2 * c * vdd ** 2, [cp], e2)
    for key, row in spec.rows.items():
        v, verdict = _find(re.escape(row.title) + r" +" + N + r" .*(PASS|FAIL)\n", text + "\n")
        assert (verdict == "PASS") == row.met(float(v)), f"{topology} {key}: {v} printed {verdict}"


def test_arithmetic_is_shown(spec):
    """The dynamic bias's own arithmetic: Ctail, the 2*Ctail/Cp gain, the offset through it, the quench energy
    2*Cp*VDD^2 - VDD*Cp*(VD1+VD2), the noise and the margin, each redone from what is printed."""
    d, r = sizing.size("dynbias", spec)
    text = "\n".join(r.lines)
    vdd = float(spec.conditions["vdd_v"])
    vref = float(spec.conditions["vref_v"])
    vthn = TECH["threshold"]["vthn"]
    cp = _cp(text)
    vd, = _find(r"VD1 = VD2 = " + N + " V wanted", text)
    c1, swing, vcap, ctail = _find(r"Ctail = " + N + r"\*" + N + "/" + N + " = " + N + " fF", text)
    assert c1 == cp
    _agrees(lambda v: 2 * vdd - 2 * v, [vd], swing)
    _agrees(lambda c, s, v: c * s / v, [cp, swing, vcap], ctail)
    vq, ctail_q = _find(r"Vq = VREF - Vth - 0\.1 \(body\) = " + N + " V it would be " + N + " fF", text)
    _agrees(lambda: vref - vthn - 0.1, [], vq)
    _agrees(lambda c, s, v: c * s / v, [cp, swing, vq], ctail_q)
    ca, c2, ca2, dw, want, cap, c_real = _find(
        r"MIM " + N + r" fF/um2: side = sqrt\(" + N + "/" + N + r"\) - " + N + " -> " + N
        + r" um \(0\.5 um steps\), capped at " + N + " um .* = " + N + " fF", text)
    assert float(ca) == float(ca2) == TECH["mim"]["ca_ff_um2"] and float(dw) == TECH["mim"]["dw_um"]
    assert c2 == ctail
    assert float(want) == max(TECH["rules"]["mim_min"], math.ceil((math.sqrt(float(ctail) / float(ca)) - float(dw)) * 2) / 2)
    side = min(float(want), float(cap))
    assert d["CTAIL"] == {"w": side, "l": side}
    _agrees(lambda a, s, w: a * (s + w) ** 2, [ca, side, dw], c_real)
    c3, cp3, gain = _find(r"gain 2\*Ctail/Cp = 2\*" + N + "/" + N + " = " + N, text)
    assert c3 == c_real and cp3 == cp
    _agrees(lambda c, p: 2 * c / p, [c_real, cp], gain)
    # offset: the pair plus M10's pfet pair (the kit's pfet slope) referred through that gain
    sigma = _find(r"sigma_pair = 1\.414 \* .* = " + N + " mV", text)[0]
    a5, = _find(r"integration gain A = 2\*Ctail/Cp = " + N, text)
    assert a5 == gain
    w10, l10, s10, s1, s10b, a10, total = _find(
        r"next stage \(M10, " + N + "/" + N + r"\) pair sigma " + N + r" mV; total = sqrt\(" + N + r"\^2 \+ \("
        + N + "/" + N + r"\)\^2\) = " + N + " mV", text)
    assert (float(w10), float(l10)) == (d["M10"]["w"], d["M10"]["l"]) and s1 == sigma and s10b == s10 and a10 == gain
    _agrees(lambda w, l: _pair_sigma(w, l, TECH["mismatch"]["avt_p_mv_um"]), [w10, l10], s10)
    _agrees(lambda a, b, g: math.hypot(a, b / g), [sigma, s10, gain], total)
    # quench energy: the Di nodes stop at VD1, VD2 instead of ground
    e2, vdd_p, cp4, vdsum, e_pre = _find(
        r"pre-amp 2\*Cp\*VDD\^2 - VDD\*Cp\*\(VD1\+VD2\) = " + N + " - " + N + r"\*" + N + r"\*" + N + " = " + N
        + " fJ", text)
    assert float(vdd_p) == vdd and cp4 == cp
    _agrees(lambda c: 2 * c * vdd ** 2, [cp], e2)
    _agrees(lambda v: 2 * v, [vd], vdsum)
    _agrees(lambda c, v: 2 * c * vdd ** 2 - vdd * c * v, [cp, vdsum], e_pre)
    # the TAIL reset (MRT, docs/dynbias_periodic.md) swings TAIL by VDD each strobe: its own term in the sum
    c_tail, e_tail = _find(r"TAIL reset: Ctail = .* = " + N + r" fF; Ctail\*VDD\^2 = " + N + " fJ", text)
    _agrees(lambda c: c * vdd ** 2, [c_tail], e_tail)
    parts = _find(r"\+ latch \(Cout\+SP\) " + N + r" \+ clock gates " + N + r" \+ compensator drive " + N
                  + r" \+ TAIL " + N + " = " + N + " fJ", text)
    assert parts[3] == e_tail
    _agrees(lambda *x: sum(x), [e_pre, *parts[:4]], parts[4])
    # noise: integration over Cp and the reset kT/Cp referred through the gain
    kt = TECH["physics"]["kT_27c_j"]
    gm_id, gamma, vov_sw, s_int, s_ktc, s_n = _find(
        r"gm/Id = .* = " + N + r" /V; integration: sqrt\(2kT\*" + N + r"/\(Cp\*" + N + r"\*gm/Id\)\) = " + N
        + r" mV; reset kT/Cp / gain = " + N + " mV; total " + N + " mV rms", text)
    _agrees(lambda: vdd - vthn, [], vov_sw)
    _agrees(lambda g, c, v, k: math.sqrt(2 * kt * g / (c * 1e-15 * v * k)) * 1e3, [gamma, cp, vov_sw, gm_id], s_int)
    _agrees(lambda c, a: math.sqrt(kt / (c * 1e-15)) * 1e3 / a, [cp, gain], s_ktc)
    _agrees(math.hypot, [s_int, s_ktc], s_n)
    # margin: the NOR ML levels against VREF, in the sigma of the offset and noise above
    up, down, m_mv, k, s_os, s_nn = _find(
        r"margin = min\(" + N + ", " + N + r"\) V = " + N + " mV = " + N + r" sigma \(sigma = sqrt\(" + N
        + r"\^2\+" + N + r"\^2\) mV\)", text)
    assert s_os == total and s_nn == s_n
    _agrees(lambda a, b: min(a, b) * 1e3, [up, down], m_mv)
    _agrees(lambda m, a, b: m / math.hypot(a, b), [m_mv, s_os, s_nn], k)
    v1mis, = _find(r"V_1mis = " + N + " V", text)
    _agrees(lambda v: vref - v, [v1mis], down)
    assert d["CTAIL"]["w"] >= 2.0


def test_offset_estimate_follows_the_kit_slope(spec):
    # a pair at W=4, L=0.5 is about 3.8 mV in the kit (toolchain.md), the formula must agree within 30 %
    s = sizing.pair_sigma_mv(4.0, 0.5, 3.356)
    assert 3.8 / 1.3 < s < 3.8 * 1.3
