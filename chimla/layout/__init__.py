"""Layout and sign-off of the three rivals (issue 4).

Public entry points (the benches and the CLI use only these):
    build(topology)               -> dict   lay out the cell from sizes/<topology>.yaml, write GDS + PNG
    signoff(topology)             -> dict   KLayout DRC count, Magic DRC count, netgen LVS verdict, area
    extracted_netlist(topology)   -> str    PEX subckt chimla_<topology> with the schematic's pins, C and R
    cp_from_extraction(topology)  -> dict   extracted C (fF) on the pre-amp output nodes
    area_um2(topology)            -> float  bounding box of the cell
    couplings(topology, net)      -> dict   extracted C (fF) from one net to every other net
"""
import hashlib
import json
from pathlib import Path

from .. import ROOT
from ..errors import ChimlaError
from ..netlist import cell_netlist, check_topology, load_sizes

PREAMP_NODES = {"strongarm": ("XN", "XP"), "doubletail": ("DIN", "DIP"), "dynbias": ("DIN", "DIP")}


def _netlist(topology: str) -> str:
    return cell_netlist(check_topology(topology), load_sizes(topology))


def build(topology: str, png: bool = True) -> dict:
    from .generate import generate
    text = _netlist(topology)
    info = generate(topology)
    info["netlist_sha"] = hashlib.sha256(text.encode()).hexdigest()
    Path(info["gds"]).with_suffix(".json").write_text(json.dumps(info, indent=1))
    if png:
        from .png import render_png
        info["png"] = str(render_png(Path(info["gds"]), ROOT / "report" / f"layout_{topology}.png", info["cell"]))
    return info


def current(topology: str) -> dict:
    """The layout info, rebuilt when the sizes (hence the netlist) changed since it was drawn."""
    from .generate import build_dir
    js = build_dir(check_topology(topology)) / f"chimla_{topology}.json"
    sha = hashlib.sha256(_netlist(topology).encode()).hexdigest()
    if js.is_file():
        info = json.loads(js.read_text())
        if info.get("netlist_sha") == sha and Path(info["gds"]).is_file():
            return info
    return build(topology, png=False)


def signoff(topology: str, magic_drc: bool = True) -> dict:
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
    res["clean"] = res["drc"] == 0 and res["lvs"]["match"] and res.get("magic_drc", 0) == 0
    return res


def _pex_path(topology: str) -> Path:
    from .pex import extract_pex
    info = current(topology)
    gds = Path(info["gds"])
    out = gds.parent / f"{info['cell']}_pex.spice"
    if not out.is_file() or out.stat().st_mtime < gds.stat().st_mtime:
        extract_pex(gds, info["cell"])
    return out


def extracted_netlist(topology: str) -> str:
    """The PEX subckt: same name chimla_<topology>, pins CLK INP INN OUTP OUTN VDD VSS; W/L in µm like the
    schematic (the benches' `.option scale=1u` applies), parasitic C and R from Magic."""
    return _pex_path(topology).read_text()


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
