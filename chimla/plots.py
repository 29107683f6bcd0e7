"""The compare report's figures: small PNGs drawn from the measured curves (no simulation here)."""
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import special  # noqa: E402

from . import TOPOLOGIES  # noqa: E402

COLOR = dict(strongarm="tab:blue", doubletail="tab:orange", dynbias="tab:green")
STYLE = dict(schematic="-", extracted="--")
SIZE = (5.0, 3.3)


def _save(fig, path: Path) -> Path:
    for ax in fig.axes:
        if ax.get_legend_handles_labels()[0]:
            ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def _tt(results, view, top):
    for r in results.get(view, []):
        if getattr(r, "figures", None) is not None and r.topology == top and r.cond.tag.startswith("tt_27C"):
            return r
    return None


def cdf(results, out: Path) -> Path:
    """Fraction of positive decisions versus ΔVin with the fitted Gaussian CDF (lead paper Fig. 3 form)."""
    fig, ax = plt.subplots(figsize=SIZE)
    for top in TOPOLOGIES:
        r = _tt(results, "schematic", top)
        if not r or not r.notes.get("noise_points"):
            continue
        pts = r.notes["noise_points"]
        dv = np.array([p["dvin_mv"] for p in pts])
        p = np.array([p["positive"] / p["n"] if p["n"] else np.nan for p in pts])
        mu, s = r.notes["noise_mean_mv"], r.figures["noise"]
        ax.plot(dv - mu, p, "o", color=COLOR[top], ms=4)
        if math.isfinite(s):
            x = np.linspace(-3 * s, 3 * s, 100)
            ax.plot(x, 0.5 * (1 + special.erf(x / (s * math.sqrt(2)))), color=COLOR[top],
                    label=f"{top}: σ = {s:.2f} mV")
    ax.set(xlabel="ΔVin − fitted mean (mV)", ylabel="P(decision = 1)", title="noise: decision CDF, tt, schematic")
    ax.grid(alpha=0.3)
    return _save(fig, out / "cdf.png")


def _tt_curves(results, ax, points, label):
    """One line per rival and view at tt: points(result) -> [(x, y)], label(result) -> str."""
    for view in results:
        for top in TOPOLOGIES:
            r = _tt(results, view, top)
            pts = sorted(points(r)) if r else []
            if pts:
                ax.plot([p[0] for p in pts], [p[1] for p in pts], STYLE[view], marker=".", color=COLOR[top],
                        label=f"{top} {view}{label(r)}")


def energy(results, out: Path) -> Path:
    fig, ax = plt.subplots(figsize=SIZE)
    _tt_curves(results, ax, lambda r: r.notes["energy_points"], lambda r: "")
    ax.set(xscale="symlog", xlabel="ΔVin (mV)", ylabel="energy per decision (fJ)", title="energy vs ΔVin, tt")
    ax.grid(alpha=0.3)
    return _save(fig, out / "energy.png")


def delay(results, out: Path) -> Path:
    fig, ax = plt.subplots(figsize=SIZE)
    _tt_curves(results, ax, lambda r: [(dv, t) for dv, t in r.notes["delay_points"] if dv > 0 and math.isfinite(t)],
               lambda r: f": {r.notes['slope_ps_dec']:.0f} ps/dec")
    ax.set(xscale="log", xlabel="ΔVin (mV)", ylabel="CLK-Q delay (ns)", title="delay vs ΔVin, tt (fitted ps/decade)")
    ax.grid(alpha=0.3, which="both")
    return _save(fig, out / "delay.png")


def vcm(by_view: dict, limit: float, out: Path) -> Path:
    """by_view: view -> {topology: vcm record}; the schematic solid, the extracted layout dashed."""
    fig, ax = plt.subplots(figsize=SIZE)
    for view, recs in by_view.items():
        for top, rec in recs.items():
            if not isinstance(rec, dict):
                continue
            pts = sorted((p["vcm"], p["sigma_mv"]) for p in rec["points"])
            ys = [y if math.isfinite(y) else np.nan for _, y in pts]
            ax.plot([x for x, _ in pts], ys, "o-" if view == "schematic" else "s--", color=COLOR[top],
                    label=f"{top} {view}")
            for x, y in pts:
                if not math.isfinite(y):
                    k = TOPOLOGIES.index(top)       # side by side: two rivals may both fail at one VCM
                    ax.annotate(f"{top} {view[:3]}: unresolved", (x + 0.008 * k, limit * 1.05), color=COLOR[top],
                                fontsize=6, rotation=90)
    ax.axhline(limit, color="k", lw=0.8, ls=":", label="limit")
    ax.set(xlabel="VCM = VREF (V)", ylabel="noise σ (mV rms)", title="noise vs common mode, tt")
    ax.legend(fontsize=6)
    ax.grid(alpha=0.3)
    return _save(fig, out / "vcm.png")


def offset_hist(samples: dict, limit: float, out: Path) -> Path:
    """samples: (view, topology) -> (list of trip points in mV, label)."""
    fig, axes = plt.subplots(1, len(TOPOLOGIES), figsize=(7.5, 2.8), sharey=True)
    for ax, top in zip(axes, TOPOLOGIES):
        for view in ("schematic", "extracted"):
            s, label = samples.get((view, top), ([], ""))
            if s:
                ax.hist(s, bins=20, histtype="step" if view == "extracted" else "stepfilled",
                        alpha=0.6, color=COLOR[top] if view == "schematic" else "k", label=f"{view} {label}")
        for x in (-limit, limit):
            ax.axvline(x, color="r", lw=0.7, ls=":")
        ax.set(title=top, xlabel="trip point (mV)")
    axes[0].set_ylabel("samples")
    return _save(fig, out / "offset_hist.png")
