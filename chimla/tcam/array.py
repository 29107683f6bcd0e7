"""The array netlist: cell, periphery and one sense amplifier per row, rendered from sizes/tcam_cell.yaml."""
import re
from pathlib import Path

import yaml

from .. import ROOT, netlist
from ..errors import ChimlaError
from .pattern import check_size

SIZES = ROOT / "sizes" / "tcam_cell.yaml"
# on-array VREF = VREF_TAP / VREF_STACK * VDD (why this ratio: chimla/templates/tcam_vref.spice.j2)
VREF_TAP, VREF_STACK = 2, 4


def vref_node(i: int) -> str:
    """Net between diode i-1 and diode i of the generator stack, counted from VSS."""
    return {0: "VSS", VREF_STACK: "VDD", VREF_TAP: "VREF"}.get(i, f"VG{i}")


def cell_name(rows: int, cols: int) -> str:
    return f"chimla_tcam_{rows}x{cols}"


def load_sizes(path=None) -> dict:
    path = Path(path) if path else SIZES
    if not path.is_file():
        raise ChimlaError(f"TCAM sizes not found: {path}")
    data = yaml.safe_load(path.read_text())
    for part in ("cell", "row", "col", "vref"):
        if not isinstance(data.get(part), dict):
            raise ChimlaError(f"TCAM sizes {path} need a '{part}' mapping")
    return data


def pins(rows: int, cols: int) -> list[str]:
    """Pin order of chimla_tcam_<rows>x<cols>; an extracted netlist must keep it."""
    p = ["CLK", "PREB", "SE", "WE", "VREF"]
    p += [f"RSEL{r}" for r in range(rows)]
    for c in range(cols):
        p += [f"S1_{c}", f"S0_{c}", f"W1_{c}", f"W0_{c}"]
    for r in range(rows):
        p += [f"MATCH{r}", f"MISS{r}"]
    return p + ["VDD", "VSS"]


def array_netlist(rows: int, cols: int, sa: str, sizes=None, sa_devices=None, vref_gen: bool = True) -> str:
    """Every subcircuit the array needs (the SA with its latch, cell, periphery, VREF generator, array), as LVS
    would see it. vref_gen=False leaves the generator out, so that a bench can drive the VREF pin itself."""
    check_size(rows, cols)
    netlist.check_topology(sa)
    s = sizes or load_sizes()
    dot = netlist._Dot
    parts = [netlist.cell_netlist(sa, sa_devices or netlist.load_sizes(sa)),
             netlist.render("tcam_cell.spice.j2", c=dot(s["cell"])),
             netlist.render("tcam_periphery.spice.j2", r=dot(s["row"]), k=dot(s["col"])),
             netlist.render("tcam_vref.spice.j2", v=dot(s["vref"]), n=VREF_STACK, tap=VREF_TAP,
                            node=vref_node) if vref_gen else "",
             netlist.render("tcam_array.spice.j2", rows=rows, cols=cols, sa=sa, vref_gen=vref_gen)]
    return "\n".join(parts)


def plant_ml_sl_short(text: str, rows: int, cols: int, row: int, col: int) -> str:
    """The planted fault: ML<row> and SL<col> become one net (as a metal short in layout would make them).

    Done by renaming the net inside the array subcircuit, so no element is added and the short is as hard as a
    real one. Only the array's own body is touched.
    """
    if not (0 <= row < rows and 0 <= col < cols):
        raise ChimlaError(f"short ML{row}-SL{col} is outside the {rows}x{cols} array")
    head = f".subckt {cell_name(rows, cols)} "
    i = text.find(head)
    j = text.find(f".ends {cell_name(rows, cols)}", i)
    if i < 0 or j < 0:
        raise ChimlaError(f"no subcircuit {cell_name(rows, cols)} to plant the short in")
    body = re.sub(rf"(?<=\s)ML{row}(?=\s)", f"SL{col}", text[i:j])
    return text[:i] + body + text[j:]


def subckt_ports(text: str, name: str) -> list[str] | None:
    """Port names of subcircuit <name> in a SPICE text (continuation lines joined), or None when absent."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1].lower() == name.lower():
            ports = f[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                ports += nxt[1:].split()
            return [p for p in ports if "=" not in p]
    return None


def ports_in_file_order(text: str, rows: int, cols: int, source: str) -> list[str]:
    """The array's pins in the order the netlist declares them: extraction may reorder ports, names must agree."""
    name = cell_name(rows, cols)
    ports = subckt_ports(text, name)
    if ports is None:
        raise ChimlaError(f"{source} holds no subcircuit {name}")
    want = {p.lower(): p for p in pins(rows, cols)}
    have = [p.lower() for p in ports]
    missing = sorted(set(want) - set(have))
    extra = sorted(set(have) - set(want))
    if missing or extra:
        raise ChimlaError(f"{source}: ports of {name} differ from the schematic's"
                          + (f"; missing {' '.join(missing[:6])}" if missing else "")
                          + (f"; unexpected {' '.join(extra[:6])}" if extra else ""))
    return [want[p] for p in have]
