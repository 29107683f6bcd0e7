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
from ..layout.pex import _value
from ..layout.tools import kit_file, magic, run
from . import array


def klayout_drc(info: dict) -> dict:
    rules = kdrc.klayout_drc(Path(info["gds"]), info["cell"], timeout=1800)
    return {"drc": sum(rules.values()), "drc_rules": dict(rules)}


def _extract(gds: Path, cell: str, out: Path, step: str, cthresh: bool, timeout: float) -> Path:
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
    magic(script, gds.parent, step, cell, timeout)
    if not out.is_file():
        raise ChimlaError(f"{step} {cell}: Magic wrote no netlist")
    return out


def extract_lvs(flat_gds: Path, cell: str) -> Path:
    return _extract(flat_gds, cell, flat_gds.parent / f"{cell}_lvs.spice", "extract", False, 900)


def netgen_lvs(layout_spice: Path, info: dict) -> dict:
    cell = info["cell"]
    setup = kit_file("netgen/sky130A_setup.tcl", "lvs", cell)
    d = layout_spice.parent
    sch = d / f"{cell}_schematic.spice"
    sch.write_text(array.array_netlist(info["rows"], info["cols"], info["sa"]))
    rep = d / f"{layout_spice.stem}.report"
    rep.unlink(missing_ok=True)
    out = run(["netgen", "-batch", "lvs", f"{layout_spice.name} {cell}", f"{sch.name} {cell}", str(setup),
               rep.name], d, "lvs", cell, 1200, f"{layout_spice.stem}_netgen.log")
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
    out = _extract(flat_gds, cell, flat_gds.parent / f"{cell}_pex.spice", "pex", True, 1800)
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
