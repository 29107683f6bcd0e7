"""LVS: Magic extracts the flattened cell, netgen compares it with the netlist the benches simulate."""
from pathlib import Path

from ..errors import ChimlaError
from .tools import kit_file, magic, run


def extract_lvs(gds: Path, cell: str, timeout: float = 120) -> Path:
    """Flatten (the latch sub-layout joins its parent) and write <cell>_lvs.spice for netgen."""
    out = gds.parent / f"{cell}_lvs.spice"
    out.unlink(missing_ok=True)
    script = f"""gds read {gds.name}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract path extlvs
extract all
ext2spice lvs
ext2spice -p extlvs -o {out.name}
"""
    (gds.parent / "extlvs").mkdir(exist_ok=True)
    magic(script, gds.parent, "extract", cell, timeout)
    if not out.is_file():
        raise ChimlaError(f"extract {cell}: Magic wrote no netlist")
    return out


def netgen_lvs(layout_spice: Path, cell: str, schematic: str, timeout: float = 120) -> dict:
    setup = kit_file("netgen/sky130A_setup.tcl", "lvs", cell)
    d = layout_spice.parent
    sch = d / f"{cell}_schematic.spice"
    sch.write_text(schematic)
    rep = d / f"{cell}_lvs.report"
    rep.unlink(missing_ok=True)
    out = run(["netgen", "-batch", "lvs", f"{layout_spice.name} {cell}_flat", f"{sch.name} {cell}",
               str(setup), rep.name], d, "lvs", cell, timeout, "lvs_netgen.log")
    if not rep.is_file():
        raise ChimlaError(f"lvs {cell}: netgen wrote no report")
    text = rep.read_text()
    match = "Circuits match uniquely." in text and "Netlists do not match" not in text
    prop = "Property errors were found" in text or "Property errors were found" in out
    return {"match": match and not prop, "unique": match, "property_errors": prop, "report": str(rep)}
