"""Layout and sign-off of the three rivals (issue 4).

Public entry points (the benches and the CLI use only these):
    build(topology)               -> dict   lay out the cell from sizes/<topology>.yaml, write GDS + PNG
    signoff(topology)             -> dict   KLayout DRC count, Magic DRC count, netgen LVS verdict, area, clean
    is_clean(...)                 -> bool   the verdict from those figures and the spec's area row
    extracted_netlist(topology)   -> str    PEX subckt chimla_<topology> with the schematic's pins, C and R
    cp_from_extraction(topology)  -> dict   extracted C (fF) on the pre-amp output nodes
    area_um2(topology)            -> float  bounding box of the cell
    couplings(topology, net)      -> dict   extracted C (fF) from one net to every other net
"""
import hashlib
import math
from pathlib import Path

from .. import ROOT
from ..errors import ChimlaError
from ..netlist import cell_netlist, check_topology, load_sizes

PREAMP_NODES = {"strongarm": ("XN", "XP"), "doubletail": ("DIN", "DIP"), "dynbias": ("DIN", "DIP")}


def _netlist(topology: str) -> str:
    return cell_netlist(check_topology(topology), load_sizes(topology))


def _root(topology: str, root) -> Path:
    from .generate import BUILD
    return Path(root) if root is not None else BUILD / topology


def build(topology: str, png: bool = True, root=None) -> dict:
    """Draw the cell into a folder of this process's own and publish it under build/layout/<t>/<key>/ (see
    cache.py); root replaces build/layout/<t>."""
    from .cache import file_sha, publish, staging
    from .generate import generate, layout_key
    text = _netlist(topology)
    root, k = _root(topology, root), layout_key(text)
    tmp = staging(root, k)
    info = generate(topology, out_dir=tmp)
    info["netlist_sha"] = hashlib.sha256(text.encode()).hexdigest()
    info["key"] = k
    info["gds_sha256"] = file_sha(info["gds"])
    info = publish(tmp, root / k, info, f"chimla_{topology}.json", f"chimla_{topology}")
    if png:
        from .png import render_png
        info["png"] = str(render_png(Path(info["gds"]), ROOT / "report" / f"layout_{topology}.png", info["cell"]))
    return info


def current(topology: str, root=None) -> dict:
    """The layout info, rebuilt when the sizes (hence the netlist) or the generator changed since it was drawn."""
    from .cache import cached
    from .generate import layout_key
    info = cached(_root(topology, root) / layout_key(_netlist(topology)), f"chimla_{topology}.json", "gds")
    return info if info is not None else build(topology, png=False, root=root)


def is_clean(klayout_drc: int, magic_drc: int, lvs: dict, area_um2: float, area_row) -> bool:
    """The one sign-off verdict: no DRC item in either tool, LVS matching uniquely with every pin paired and no
    property error, and an area that is a number meeting the spec row (Row.passes: limit included)."""
    return (klayout_drc == 0 and magic_drc == 0
            and bool(lvs.get("match")) and bool(lvs.get("unique")) and bool(lvs.get("pins_match"))
            and not lvs.get("property_errors", True)
            and math.isfinite(area_um2) and area_um2 > 0 and area_row.passes(area_um2))


def area_row():
    from ..spec import load
    return load(ROOT / "spec" / "mlsa.yaml").rows["area"]


def signoff(topology: str, magic_drc: bool = True) -> dict:
    """DRC, LVS and the verdict of the current layout; the tools work in this process's own folder."""
    from . import drc, lvs
    info = current(topology)
    gds, cell = Path(info["gds"]), info["cell"]
    rules = drc.klayout_drc(gds, cell)
    res = {"topology": topology, "cell": cell, "gds": str(gds), "area_um2": info["area_um2"],
           "drc": sum(rules.values()), "drc_rules": dict(rules)}
    if magic_drc:
        m = drc.magic_drc(gds, cell)
        res["magic_drc"] = sum(m.values())
        res["magic_drc_rules"] = dict(m)
    spice = lvs.extract_lvs(gds, cell)
    res["lvs"] = lvs.netgen_lvs(spice, cell, _netlist(topology))
    res["clean"] = is_clean(res["drc"], res.get("magic_drc", 0), res["lvs"], res["area_um2"], area_row())
    return res


def _pex_path(topology: str, root=None) -> Path:
    """The PEX netlist beside the published GDS: extracted once per layout (in this process's folder) and put
    there in one step; the same GDS gives the same text, so a race between two jobs only writes it twice."""
    from .cache import put
    from .pex import extract_pex
    info = current(topology, root)
    gds = Path(info["gds"])
    out = gds.parent / f"{info['cell']}_pex.spice"
    if not out.is_file():
        put(extract_pex(gds, info["cell"]), out)
    return out


def extracted_netlist(topology: str, root=None) -> str:
    """The PEX subckt: same name chimla_<topology>, pins CLK INP INN OUTP OUTN VDD VSS; W/L in µm like the
    schematic (the benches' `.option scale=1u` applies), parasitic C and R from Magic."""
    return _pex_path(topology, root).read_text()


def cp_from_extraction(topology: str) -> dict:
    """Extracted parasitic capacitance (fF) on the pre-amp outputs (XN/XP for strongarm, DIN/DIP for the double
    tails): wiring, overlap and coupling caps of every sub-node of that net, to any other net. Device junction
    and gate capacitance is not in here: the device models add it (ad/as/pd/ps are in the netlist)."""
    from .pex import node_caps
    caps = node_caps(extracted_netlist(topology))
    out = {}
    for n in PREAMP_NODES[check_topology(topology)]:
        out[n] = round(sum(v for k, v in caps.items() if k.split(".")[0] == n), 4)
    if any(v == 0 for v in out.values()):
        raise ChimlaError(f"pex chimla_{topology}: no extracted capacitance on {'/'.join(out)}")
    return out


def area_um2(topology: str) -> float:
    return current(topology)["area_um2"]


def couplings(topology: str, net: str) -> dict:
    """Extracted capacitance (fF) from `net` to each other net, sub-nodes merged: e.g. what the layout adds
    between INP and DIN (kickback into a floating match line) beyond the devices' own overlap."""
    from .pex import _value
    out = {}
    for line in extracted_netlist(topology).splitlines():
        tok = line.split()
        if len(tok) < 4 or tok[0][:1].upper() != "C":
            continue
        a, b = (t.split(".")[0] for t in tok[1:3])
        if a == net and b != net:
            out[b] = out.get(b, 0.0) + _value(tok[3])
        elif b == net and a != net:
            out[a] = out.get(a, 0.0) + _value(tok[3])
    if not out:
        raise ChimlaError(f"pex chimla_{topology}: no extracted capacitance on net {net}")
    return {k: round(v, 4) for k, v in sorted(out.items(), key=lambda kv: -kv[1])}
