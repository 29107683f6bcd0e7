"""Sign-off of the array layout: KLayout DRC (the kit deck, feol/beol/offgrid/floating_met), Magic extraction of
the flat copy + netgen LVS against array_netlist(), Magic C extraction for the pattern test.

The flat copy is extracted (no Magic `flatten`): it has only the array's own labels, so the eight SAs' INP/OUTP
labels cannot name eight different nets alike. netgen flattens the schematic's subcircuits that have no layout
counterpart, so the whole array compares device by device, with sizes (W, L, nf) checked.
"""
import re
from pathlib import Path

from ..errors import ChimlaError
from ..layout import drc as kdrc
from ..layout.cache import own
from ..layout.pex import _value, rc_extraction
from ..layout.tools import GUARDS, kit_file, magic, run
from . import array


def klayout_drc(info: dict) -> dict:
    rules = kdrc.klayout_drc(Path(info["gds"]), info["cell"], GUARDS["klayout_array"])
    return {"drc": sum(rules.values()), "drc_rules": dict(rules)}


def _extract(gds: Path, cell: str, step: str, cthresh: bool) -> Path:
    """Magic extraction of the flat copy in this process's folder (chimla/layout/cache.py): <cell>_<step>.spice."""
    gds = own(gds, step, cell)
    out = gds.parent / f"{cell}_{'lvs' if step == 'extract' else step}.spice"
    d = gds.parent / f"ext_{step}"
    d.mkdir(exist_ok=True)
    out.unlink(missing_ok=True)
    script = f"""gds read {gds.name}
load {cell}
select top cell
extract path {d.name}
extract all
ext2spice lvs
{"ext2spice cthresh 0" if cthresh else ""}
ext2spice -p {d.name} -o {out.name}
"""
    magic(script, gds.parent, step, cell, GUARDS["magic_array"])
    if not out.is_file():
        raise ChimlaError(f"{step} {cell}: Magic wrote no netlist")
    return out


def extract_lvs(flat_gds: Path, cell: str) -> Path:
    return _extract(flat_gds, cell, "extract", False)


def netgen_lvs(layout_spice: Path, info: dict) -> dict:
    cell = info["cell"]
    setup = kit_file("netgen/sky130A_setup.tcl", "lvs", cell)
    layout_spice = own(layout_spice, "lvs", cell)
    d = layout_spice.parent
    sch = d / f"{cell}_schematic.spice"
    sch.write_text(array.array_netlist(info["rows"], info["cols"], info["sa"]))
    rep = d / f"{layout_spice.stem}.report"
    rep.unlink(missing_ok=True)
    out = run(["netgen", "-batch", "lvs", f"{layout_spice.name} {cell}", f"{sch.name} {cell}", str(setup),
               rep.name], d, "lvs", cell, GUARDS["netgen_array"], f"{layout_spice.stem}_netgen.log")
    if not rep.is_file():
        raise ChimlaError(f"lvs {cell}: netgen wrote no report")
    text = rep.read_text()
    # the verdict of the top cell is the last one in the report
    verdicts = re.findall(r"(Circuits match uniquely\.|Netlists do not match\.|Circuits match correctly\.)", text)
    final = verdicts[-1] if verdicts else "no verdict"
    match = final == "Circuits match uniquely."
    prop = "Property errors were found" in text or "Property errors were found" in out
    ports_bad = "Cells have no pins in common" in text or "Top level cell failed pin matching" in text
    return {"match": match and not prop and not ports_bad, "verdict": final, "property_errors": prop,
            "pin_errors": ports_bad, "report": str(rep)}


def extract_pex(flat_gds: Path, cell: str, pins: list) -> Path:
    """C-only extraction (every wiring, overlap and coupling cap; devices with ad/as/pd/ps) of the flat array,
    subckt named `cell`. Wire resistance is left out: at 127 µm and minimum met1/met2 the longest ML/SL run is
    well under 100 ohm against kilo-ohm device resistances."""
    out = _extract(flat_gds, cell, "pex", True)
    ports = array.subckt_ports(out.read_text(), cell)
    if ports is None or sorted(p.lower() for p in ports) != sorted(p.lower() for p in pins):
        raise ChimlaError(f"pex {cell}: extracted ports differ from the array's pins")
    return out


def total_cap_ff(spice: Path, net: str) -> float:
    tot = 0.0
    for line in spice.read_text().splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[0][:1].upper() == "C" and net.lower() in (tok[1].lower(), tok[2].lower()):
            tot += _value(tok[3])
    return round(tot, 2)


def extract_rc(flat_gds: Path, cell: str, pins: list) -> Path:
    """C plus wire R (Magic extresist) of the flat array, merged as chimla.layout.pex does for the SA cells (the
    C cards from the C-only run, because extresist books every coupling cap twice). Used to measure what wire R
    does on ML and SL (report/tcam.md); the pattern flow simulates the C-only netlist."""
    flat_gds = own(flat_gds, "rc", cell)
    d = flat_gds.parent / "ext_rc"
    d.mkdir(exist_ok=True)
    rc = flat_gds.parent / f"{cell}_rc_raw.spice"
    conly = _extract(flat_gds, cell, "pex", True)
    rc.unlink(missing_ok=True)
    script = f"""gds read {flat_gds.name}
load {cell}
select top cell
extract path {d.name}
{rc_extraction(d.name, rc.name)}"""
    magic(script, flat_gds.parent, "rc", cell, GUARDS["magic_array_rc"])
    if not rc.is_file():
        raise ChimlaError(f"rc {cell}: Magic wrote no netlist")
    out = flat_gds.parent / f"{cell}_rc.spice"
    out.write_text(_merge_caps(rc.read_text(), conly.read_text(), cell))
    ports = array.subckt_ports(out.read_text(), cell)
    if ports is None or sorted(p.lower() for p in ports) != sorted(p.lower() for p in pins):
        raise ChimlaError(f"rc {cell}: extracted ports differ from the array's pins")
    return out


def _merge_caps(rc_text: str, c_text: str, cell: str) -> str:
    """The RC netlist's devices and resistors with the C-only run's C cards. extresist renames a split net's nodes
    (a_1_2# becomes a_1_2.t0, a_1_2.n3 ...; ML0 keeps ML0 beside ML0.t0 ...): each C card lands on the net's own
    node where it survives, else on the first of its split nodes, which the resistors join to the rest."""
    body = [ln for ln in rc_text.splitlines() if ln[:1].upper() != "C"]
    nodes = set()
    for ln in body:
        tok = ln.split()
        if tok and tok[0][0] in "RrXx":
            nodes |= {t for t in tok[1:] if "=" not in t}
        elif tok and tok[0].lower() == ".subckt":
            nodes |= set(tok[2:])
    first = {}
    for n in sorted(nodes, key=lambda x: (len(x), x)):
        first.setdefault(n.split(".")[0], n)

    def node(n):
        if n in nodes or n == "0":
            return n
        hit = first.get(n.rstrip("#"))
        if hit is None:
            raise ChimlaError(f"rc {cell}: node {n} of the C extraction is absent from the RC netlist")
        return hit
    caps = []
    for ln in c_text.splitlines():
        tok = ln.split()
        if tok and tok[0][:1].upper() == "C":
            caps.append(" ".join([tok[0], node(tok[1]), node(tok[2])] + tok[3:]))
    end = next(i for i, ln in enumerate(body) if ln.lower().startswith(".ends"))
    return "\n".join(body[:end] + caps + body[end:]) + "\n"


def net_resistors(spice: Path, net: str) -> list:
    """(node, node, ohm) of every resistor extresist put into `net` (its nodes are named net, net.1, net.2 ...)."""
    out = []
    pre = net.lower()
    for line in spice.read_text().splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[0][:1].upper() == "R":
            a, b = tok[1].lower(), tok[2].lower()
            if any(x == pre or x.startswith(pre + ".") for x in (a, b)):
                out.append((tok[1], tok[2], _ohm(tok[3])))
    return out


def _ohm(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[munkgt]?)\w*", text.lower())
    if not m:
        raise ChimlaError(f"resistor value '{text}' is not a number")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[m.group(2)]
    return float(m.group(1)) * scale


def worst_path_ohm(spice: Path, net: str) -> tuple[float, int]:
    """(largest resistance between any two nodes of `net`'s extracted R network, resistor count): the worst
    point-to-point wire R of the net, e.g. from the SA input to the farthest compare stack on a match line.
    Solved on the network's conductance matrix, so parallel paths count as they do in the circuit."""
    import numpy as np
    res = net_resistors(spice, net)
    if not res:
        return 0.0, 0
    nodes = sorted({n for a, b, _ in res for n in (a, b)})
    idx = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, r in res:
        i, j = idx[a], idx[b]
        y = 1.0 / max(r, 1e-3)
        g[i, i] += y
        g[j, j] += y
        g[i, j] -= y
        g[j, i] -= y
    # effective resistance between i and j: (e_i - e_j)^T pinv(G) (e_i - e_j)
    z = np.linalg.pinv(g)
    d = np.diag(z)
    reff = d[:, None] + d[None, :] - 2 * z
    return float(reff.max()), len(res)


def wire_ohm(spice: Path, net: str) -> float:
    """Sum of the metal resistors of `net`: every resistor but those into a device terminal (nodes net.tN, the
    local licon/li contact of one device), i.e. the run itself, an upper bound on any path along it."""
    return sum(r for a, b, r in net_resistors(spice, net) if ".t" not in a.lower() + b.lower())
