"""PEX: Magic extracts the flattened cell with parasitic C and R; the netlist keeps the subckt name and the
pin order of chimla_<topology> so a bench can take it in place of the schematic cell."""
import re
from pathlib import Path

from ..errors import ChimlaError
from .cache import own
from .tools import GUARDS, Guard, magic

PORTS = ("CLK", "INP", "INN", "OUTP", "OUTN", "VDD", "VSS")


def rc_extraction(ext_dir: str, out: str) -> str:
    """Magic Tcl after the cell is loaded and `extract path` set: devices and the R network from extresist,
    written as `out` (its C cards are the doubled ones of magic#550: callers take C from a C-only run)."""
    return f"""extract do resistance
extract all
ext2sim labels on
ext2sim -p {ext_dir}
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -p {ext_dir} -o {out}
"""


def extract_pex(gds: Path, cell: str, guard: Guard = GUARDS["magic_cell"]) -> Path:
    """Two Magic extractions of the flattened cell, merged: devices and the R network from `extresist`, and
    the C cards from a plain capacitance extraction. Magic 8.3's extresist re-books every coupling cap as two
    caps to substrate and keeps the original one too (RTimothyEdwards/magic#550): measured here it doubled the
    cell's total C (36 fF against 19 fF on the StrongARM). Each C card lands on the net's named node; the
    resistors then sit between that node and the device terminals."""
    gds = own(gds, "pex", cell)
    d = gds.parent / "extpex"
    d.mkdir(exist_ok=True)
    rc = gds.parent / f"{cell}_pex_rc.spice"
    conly = gds.parent / f"{cell}_pex_c.spice"
    for f in (rc, conly):
        f.unlink(missing_ok=True)
    script = f"""gds read {gds.name}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract path extpex
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p extpex -o {conly.name}
{rc_extraction("extpex", rc.name)}"""
    magic(script, gds.parent, "pex", cell, guard)
    for f in (rc, conly):
        if not f.is_file():
            raise ChimlaError(f"pex {cell}: Magic wrote no netlist ({f.name})")
    out = gds.parent / f"{cell}_pex.spice"
    merged = merge_caps(rc.read_text(), conly.read_text(), cell)
    out.write_text(rename_subckt(merged, f"{cell}_flat", cell))
    return out


def merge_caps(rc_text: str, c_text: str, cell: str) -> str:
    caps = [l for l in c_text.splitlines() if l[:1].upper() == "C"]
    body = [l for l in rc_text.splitlines() if l[:1].upper() != "C"]
    nodes = set()
    for l in body:
        tok = l.split()
        if tok and tok[0][0] in "Rr":
            nodes |= set(tok[1:3])
        elif tok and tok[0][0] in "Xx":
            nodes |= set([t for t in tok[1:] if "=" not in t][:-1])
    nodes |= {t for l in body if l.lower().startswith(".subckt") for t in l.split()[2:]}
    for l in caps:
        for n in l.split()[1:3]:
            if n not in nodes and n != "0":
                raise ChimlaError(f"pex {cell}: node {n} of the C extraction is absent from the RC netlist")
    # Magic writes the C cards in hash order, which changes from run to run: sorted and renumbered, the same
    # layout gives the same text, so the result store (keyed on it) still holds after a layout rebuild.
    cards = sorted((*sorted(l.split()[1:3]), l.split()[3]) for l in caps)
    caps = [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(cards)]
    end = next(i for i, l in enumerate(body) if l.lower().startswith(".ends"))
    return "\n".join(body[:end] + caps + body[end:]) + "\n"


def rename_subckt(text: str, old: str, new: str) -> str:
    """Give the extracted subckt the schematic's name and pin order (Magic orders ports its own way)."""
    lines = text.splitlines()
    out = []
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt") and line.split()[1] == old:
            pins = line.split()[2:]
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                pins += lines[i][1:].split()
            if sorted(pins) != sorted(PORTS):
                raise ChimlaError(f"pex {new}: extracted ports {' '.join(pins)} are not {' '.join(PORTS)}")
            out.append(f".subckt {new} {' '.join(PORTS)}")
        elif line.lower().startswith(".ends"):
            out.append(f".ends {new}")
        else:
            out.append(line)
        i += 1
    return "\n".join(out) + "\n"


def node_caps(text: str) -> dict:
    """Total capacitance (fF) per node from the C cards of an extracted netlist, nodes split at R as 'node.n'."""
    caps = {}
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[0][:1].upper() == "C":
            val = _value(tok[3])
            for n in tok[1:3]:
                caps[n] = caps.get(n, 0.0) + val
    return caps


def _value(s: str) -> float:
    """A SPICE value in fF."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    if not m:
        return 0.0
    scale = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3, "u": 1e9}.get(m.group(2).lower()[:1], 1e15)
    return float(m.group(1)) * scale
