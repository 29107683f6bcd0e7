"""One-page datasheet per rival: pins, sizes, conditions, figures over corners, area, sign-off status."""
import math

import yaml

from . import ROOT
from .compare import VCM_ROW, VIEWS, Cell, _fmt, _title, _verd
from .results import Missing
from .spec import Spec

PINS = [("CLK", "in", "strobe: low = reset (precharge), high = evaluate"),
        ("INP", "in", "match line (ML), floating on 50 fF while the SA evaluates"),
        ("INN", "in", "VREF"),
        ("OUTP", "out", "high when V(INP) > V(INN): match"),
        ("OUTN", "out", "complement of OUTP"),
        ("VDD", "supply", "1.8 V ±10 %"),
        ("VSS", "supply", "ground")]


def _sizes(topology: str) -> list[str]:
    data = yaml.safe_load((ROOT / "sizes" / f"{topology}.yaml").read_text())
    out = ["| device | W µm | L µm | nf |", "|---|---|---|---|"]
    for name, d in sorted(data["devices"].items()):
        out.append(f"| {name} | {d.get('w', '')} | {d.get('l', '')} | {d.get('nf', 'MIM, W × L side')} |")
    return out


def write(spec: Spec, topology: str, table, by_view: dict, signoff: dict | None, verdicts: dict) -> str:
    c = spec.conditions
    lo, hi = c["vcm_range_v"]
    lines = [f"# Datasheet: `chimla_{topology}`", "",
             f"Written by `chimla compare`. Sizes: `sizes/{topology}.yaml`; limits: `spec/mlsa.yaml`.", "",
             "## Pins", "", "| pin | dir | function |", "|---|---|---|"]
    lines += [f"| {p} | {d} | {f} |" for p, d, f in PINS]
    lines += ["", "## Sizes", ""] + _sizes(topology)
    lines += ["", "## Conditions", "",
              f"VDD {c['vdd_v']} V ±{100 * c['vdd_tolerance']:.0f} %, strobe {c['f_strobe_hz'] / 1e6:g} MHz, "
              f"ML {c['c_ml_f'] * 1e15:g} fF floating, VREF {c['vref_v']} V, VCM range {lo}–{hi} V, "
              f"ΔVin for delay/energy/kickback {c['dvin_delay_v'] * 1e3:g} mV, {c['c_load_f'] * 1e15:g} fF per output.",
              "", "## Figures (worst over corners; tt in brackets)", "",
              "| row | limit (brief) | schematic | extracted |", "|---|---|---|---|"]
    for key in table.rows:
        row = spec.rows["noise" if key == VCM_ROW else key]
        cells = [table.cells.get((v, topology, key), Cell()) for v in VIEWS]
        lines.append(f"| {_title(spec, key)} | {row.limit_text()} ({row.brief_limit:g}) | " + " | ".join(
            f"{_fmt(x.worst)} [{_fmt(x.tt)}] {x.worst_corner} **{_verd(x)}**" for x in cells) + " |")
    lines += ["", "## Every corner", "", "| view | corner | " + " | ".join(
        ("noise", "offset", "delay", "energy", "kickback", "margin")) + " | ps/dec |", "|---" * 9 + "|"]
    for view, res in by_view.items():
        for r in res:
            if isinstance(r, Missing) or r.topology != topology:
                continue
            f = r.figures
            lines.append(f"| {view} | {r.cond.tag} | " + " | ".join(
                _fmt(f.get(k, math.nan)) for k in ("noise", "offset", "delay", "energy", "kickback", "margin"))
                + f" | {_fmt(r.notes['slope_ps_dec'])} |")
    lines += ["", "## First strobe after idle / steady state (the figures above are the worse of the two)", "",
              "| view | corner | offset mV | delay ns | energy fJ | kickback mV | margin σ | strobes | TAIL before "
              "strobe V |", "|---" * 9 + "|"]
    for view, res in by_view.items():
        for r in res:
            if isinstance(r, Missing) or r.topology != topology:
                continue
            m, per = r.notes.get("modes", {}), r.notes.get("periodic", {})
            pair = lambda k: f"{_fmt(m.get(k, {}).get('first', math.nan))} / {_fmt(m.get(k, {}).get('steady', math.nan))}"
            tail = " / ".join(_fmt(per.get(k, {}).get("TAIL", math.nan)) for k in ("pre_first_v", "pre_steady_v"))
            lines.append(f"| {view} | {r.cond.tag} | " + " | ".join(
                pair(k) for k in ("offset", "delay", "energy", "kickback", "margin"))
                + f" | {per.get('strobes', '')} | {tail} |")
    area = table.cells.get(("schematic", topology, "area"), Cell()).worst
    lines += ["", "## Area and sign-off", "", f"Cell bounding box {area:.1f} µm² "
              f"(limit {spec.rows['area'].limit_text()}).", ""]
    if signoff:
        lvs = signoff["lvs"]
        lines.append(f"KLayout DRC {signoff['drc']}, Magic DRC {signoff.get('magic_drc', 'not run')}, LVS "
                     f"{'match' if lvs['match'] else 'MISMATCH'}"
                     f"{', property errors' if lvs.get('property_errors') else ''}: "
                     f"**{'clean' if signoff['clean'] else 'NOT clean'}**.")
    else:
        lines.append("Sign-off: not run.")
    status = []
    for view, v in verdicts.items():
        if topology in v["passing"]:
            status.append(f"{view}: meets every row")
        elif topology in v["failing"]:
            bad = v["failing"][topology]
            status.append(f"{view}: does not meet " + ", ".join(
                f"{k} ({'FAIL' if b['status'] == 'FAIL' else 'not measured'})" for k, b in bad.items()))
        else:
            status.append(f"{view}: not measured")
    lines += ["", "Specification status — " + "; ".join(status) + ".", ""]
    return "\n".join(lines)
