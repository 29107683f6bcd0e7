"""LVS: Magic extracts the flattened cell, netgen compares it with the netlist the benches simulate."""
import re
from pathlib import Path

from ..errors import ChimlaError
from .cache import own
from .tools import GUARDS, Guard, kit_file, magic, run


def extract_lvs(gds: Path, cell: str, guard: Guard = GUARDS["magic_cell"]) -> Path:
    """Flatten (the latch sub-layout joins its parent) and write <cell>_lvs.spice for netgen."""
    gds = own(gds, "extract", cell)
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
    magic(script, gds.parent, "extract", cell, guard)
    if not out.is_file():
        raise ChimlaError(f"extract {cell}: Magic wrote no netlist")
    return out


def netgen_lvs(layout_spice: Path, cell: str, schematic: str, guard: Guard = GUARDS["netgen_cell"]) -> dict:
    setup = kit_file("netgen/sky130A_setup.tcl", "lvs", cell)
    layout_spice = own(layout_spice, "lvs", cell)
    d = layout_spice.parent
    sch = d / f"{cell}_schematic.spice"
    sch.write_text(schematic)
    rep = d / f"{cell}_lvs.report"
    rep.unlink(missing_ok=True)
    out = run(["netgen", "-batch", "lvs", f"{layout_spice.name} {cell}_flat", f"{sch.name} {cell}",
               str(setup), rep.name], d, "lvs", cell, guard, "lvs_netgen.log")
    if not rep.is_file():
        raise ChimlaError(f"lvs {cell}: netgen wrote no report")
    return {**read_report(rep.read_text(), f"{cell}_flat", out), "report": str(rep)}


def read_report(text: str, layout_cell: str, log: str = "") -> dict:
    """netgen 1.5's verdict on the top cell, read from its report.

    unique: the top-level netlists match uniquely as graphs ("Netlists match uniquely", also "... with port
    errors" or "... with property errors"); property_errors: a W/L outside the kit's tolerance (1 %);
    pins_match: the top cell's pin table (the last one that names the layout cell) pairs every pin by name,
    with no "(no matching pin)", "(no pin, node is ...)" or "**Mismatch**" row, and ends in "Cell pin lists are
    equivalent."; match: all of that and the final result "Circuits match uniquely.". netgen pairs pins by name,
    so the same pins in another order in the .subckt line still match."""
    final = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    verdict = final[-1].strip() if final else "no verdict"
    top = text.split("\nSubcircuit summary:")[-1] if "\nSubcircuit summary:" in text else ""
    unique = bool(re.search(r"^Netlists match uniquely", top, re.M)) and "Netlists do not match" not in top
    prop = "Property errors were found" in text or "Property errors were found" in log
    pins = False
    blocks = re.findall(r"^Subcircuit pins:\n(Circuit 1: (\S+).*?)^-{20,}\n([^\n]*)", text, re.M | re.S)
    mine = [b for b in blocks if b[1] == layout_cell]
    if mine:
        table, _, after = mine[-1]
        pins = (after.startswith("Cell pin lists are equivalent.")
                and not re.search(r"\(no matching pin\)|\(no pin, node is|\*\*Mismatch\*\*", table))
    pins = pins and "failed pin matching" not in verdict
    match = unique and pins and not prop and verdict == "Circuits match uniquely."
    return {"match": match, "unique": unique, "pins_match": pins, "property_errors": prop, "verdict": verdict}
