"""DRC: the kit's KLayout deck sky130A_mr.drc with feol, beol, offgrid and floating_met on (no rule off),
violations counted from the .lyrdb; Magic's full DRC as a second opinion."""
import re
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from ..errors import ChimlaError
from .cache import own
from .tools import GUARDS, Guard, kit_file, magic, run

DECK = "klayout/drc/sky130A_mr.drc"


def klayout_drc(gds: Path, cell: str, guard: Guard = GUARDS["klayout_cell"]) -> Counter:
    deck = kit_file(DECK, "drc", cell)
    gds = own(gds, "drc", cell)
    rdb = gds.with_suffix(".lyrdb")
    rdb.unlink(missing_ok=True)
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds.name}", "-rd", f"report={rdb.name}",
         "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=1", "-rd", "thr=2"],
        gds.parent, "drc", cell, guard, "drc_klayout.log")
    return count_lyrdb(rdb, cell)


def count_lyrdb(rdb: Path, cell: str) -> Counter:
    if not rdb.is_file():
        raise ChimlaError(f"drc {cell}: KLayout wrote no report ({rdb.name})")
    try:
        root = ET.parse(rdb).getroot()
    except ET.ParseError as e:
        raise ChimlaError(f"drc {cell}: unreadable report {rdb.name} ({e})") from None
    return Counter(i.findtext("category", "?").strip("'") for i in root.iter("item"))


def deck_space(rule: str) -> float:
    """The minimum spacing (µm) the kit's KLayout deck checks under `rule`, e.g. poly.2: read from the deck
    that judges the layout, so a test at the rule's edge moves with the kit."""
    text = kit_file(DECK, "drc", rule).read_text()
    m = re.search(r"\.space\(([0-9.]+)[^)]*\)\.output\(\s*\"" + re.escape(rule) + r"\"", text)
    if not m:
        raise ChimlaError(f"drc {rule}: no space check for {rule} in the kit deck {DECK}")
    return float(m.group(1))


def magic_drc(gds: Path, cell: str, guard: Guard = GUARDS["magic_cell"]) -> Counter:
    gds = own(gds, "drc_magic", cell)
    script = f"""gds read {gds.name}
load {cell}
select top cell
drc style drc(full)
drc check
drc catchup
foreach {{why boxes}} [drc listall why] {{ puts "CHIMLA_DRC [llength $boxes] $why" }}
puts "CHIMLA_DRC_DONE"
"""
    out = magic(script, gds.parent, "drc_magic", cell, guard)
    if "CHIMLA_DRC_DONE" not in out:
        raise ChimlaError(f"drc_magic {cell}: Magic stopped before the end of its DRC")
    c = Counter()
    for m in re.finditer(r"^CHIMLA_DRC (\d+) (.*)$", out, re.M):
        c[m.group(2).strip()] += int(m.group(1))
    return c
