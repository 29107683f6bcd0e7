"""Layout sign-off of the three rivals and the planted layout faults (issue 4).

Each rival: KLayout DRC (kit deck, full) 0, Magic DRC 0, netgen LVS unique match without property errors,
area within the spec row, a PEX netlist with the schematic's subckt name and pins. Then four faults planted
into copies of the clean double-tail layout must each be caught, each gate (LVS pins, properties and devices,
the clean verdict's DRC counts and area row, poly.2) is tried one step either side of its edge, and two jobs
building the same layout at once must not disturb each other.
"""
import argparse
import copy
import hashlib
import math
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from chimla import TOPOLOGIES
from chimla.errors import ChimlaError
from chimla.layout import (PREAMP_NODES, area_row, area_um2, build, couplings, cp_from_extraction, current,
                           extracted_netlist, is_clean, signoff, _netlist)
from chimla.layout import drc, lvs, pex
from chimla.layout.cli import add_parser
from chimla.layout.faults import plant
from chimla.layout.generate import BUILD, generate
from chimla.layout.tech import GRID
from chimla.layout.tools import Guard, kit_file, run
from chimla.netlist import cell_netlist, load_sizes


@pytest.fixture(scope="module", params=TOPOLOGIES)
def result(request):
    return signoff(request.param)


def test_rival_is_clean(result, spec):
    t = result["topology"]
    assert result["drc"] == 0, f"{t}: KLayout DRC {result['drc_rules']}"
    assert result["magic_drc"] == 0, f"{t}: Magic DRC {result['magic_drc_rules']}"
    assert result["lvs"]["unique"] and result["lvs"]["match"], f"{t}: LVS, see {result['lvs']['report']}"
    assert not result["lvs"]["property_errors"] and result["lvs"]["pins_match"]
    assert spec.rows["area"].passes(result["area_um2"]), f"{t}: area {result['area_um2']} µm²"
    assert result["clean"]


def _gds_bbox_um(gds, cell):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    b = ly.cell(cell).bbox()
    return [b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu]


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_area_is_the_written_gds_bounding_box(topology):
    """The generator's area figure against the cell as KLayout reads it back from the GDS file."""
    info = current(topology)
    x0, y0, x1, y1 = _gds_bbox_um(info["gds"], info["cell"])
    gx0, gy0, gx1, gy1 = info["bbox"]
    assert max(abs(x0 - gx0), abs(y0 - gy0), abs(x1 - gx1), abs(y1 - gy1)) <= GRID / 2
    a = area_um2(topology)
    assert abs((x1 - x0) * (y1 - y0) - a) <= GRID * ((x1 - x0) + (y1 - y0)), (a, (x1 - x0) * (y1 - y0))


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_pex_netlist_swaps_in(topology):
    text = extracted_netlist(topology)
    heads = re.findall(r"^\.subckt (\S+) (.*)$", text, re.M)
    assert heads == [(f"chimla_{topology}", "CLK INP INN OUTP OUTN VDD VSS")]
    assert re.search(r"^R\S* ", text, re.M) and re.search(r"^C\S* ", text, re.M)
    cp = cp_from_extraction(topology)
    assert set(cp) == set(PREAMP_NODES[topology]) and all(0 < v < 50 for v in cp.values())
    a, b = cp.values()
    assert abs(a - b) < 0.25 * max(a, b), f"{topology}: pre-amp outputs unbalanced {cp}"
    cin = couplings(topology, "INP")
    assert "VSS" in cin and cin["VSS"] > 0


def test_cp_back_annotation_matches_extraction():
    """sizing.py sizes Ctail from the wiring C recorded from the extraction; the layout must still give it."""
    from chimla import sizing
    for t, recorded in sizing.CP_EXTRACTED_FF.items():
        cp = cp_from_extraction(t)
        mean = sum(cp.values()) / len(cp)
        assert abs(mean - recorded) <= 0.15 * recorded, (
            f"{t}: extracted Di wiring C {cp} (mean {mean:.2f} fF) drifted from the {recorded} fF recorded in "
            f"sizing.CP_EXTRACTED_FF: re-record it and rerun 'chimla size'")


def test_layout_follows_sizes(tmp_path):
    """The generator is parametric: other W, L, fingers and Ctail still give a clean, matching cell."""
    t = "dynbias"
    d = copy.deepcopy(load_sizes(t))
    d["M1"].update(w=2.4, l=0.5, nf=2)
    d["MLP"].update(w=1.6, nf=2)
    d["MLN"].update(w=0.84, l=0.18, nf=2)
    d["CTAIL"].update(w=5.0, l=4.0)
    info = generate(t, d, tmp_path / t)
    gds = tmp_path / t / f"chimla_{t}.gds"
    assert sum(drc.klayout_drc(gds, info["cell"]).values()) == 0
    r = lvs.netgen_lvs(lvs.extract_lvs(gds, info["cell"]), info["cell"], cell_netlist(t, d))
    assert r["match"] and not r["property_errors"]


# ---- planted faults: each must be caught ----------------------------------------------------------------
FAULT_CELL = "doubletail"


@pytest.fixture(scope="module")
def clean():
    return current(FAULT_CELL)


def _lvs(info, fault):
    gds = plant(info, fault)
    return lvs.netgen_lvs(lvs.extract_lvs(gds, info["cell"]), info["cell"], _netlist(FAULT_CELL))


def test_fault_poly_space_fails_drc(clean):
    rules = drc.klayout_drc(plant(clean, "poly_space"), clean["cell"])
    assert rules.get("poly.2", 0) > 0


def test_poly_space_at_the_rule_edge(clean):
    """One grid step under the kit deck's poly.2 minimum is caught; exactly the minimum is clean. The two
    planted cells differ by one grid-step strip of poly, so nothing else moved between them."""
    import klayout.db as kdb
    least = drc.deck_space("poly.2")
    under = round(least - GRID, 3)
    gds = {s: plant(clean, "poly_space", space=s) for s in (under, least)}
    rules = {s: drc.klayout_drc(g, clean["cell"]) for s, g in gds.items()}
    assert rules[under].get("poly.2", 0) > 0, rules[under]
    assert dict(rules[least]) == {}, rules[least]
    polys = []
    for g in gds.values():
        ly = kdb.Layout()
        ly.read(str(g))
        polys.append(kdb.Region(ly.cell(clean["cell"]).begin_shapes_rec(ly.layer(66, 20))).merged())
    diff = (polys[0] ^ polys[1]).merged()
    assert diff.count() == 1 and min(diff.bbox().width(), diff.bbox().height()) == round(GRID / ly.dbu)


@pytest.mark.parametrize("fault", ["short", "open"])
def test_fault_short_or_open_fails_lvs(clean, fault):
    r = _lvs(clean, fault)
    assert not r["match"] and not r["unique"]


def test_fault_width_gives_property_error(clean):
    r = _lvs(clean, "width")
    assert r["unique"] and r["property_errors"] and not r["match"]


def _w_tolerance() -> float:
    """netgen's relative W tolerance for the kit's MOS devices (sky130A_setup.tcl: 1 %)."""
    text = kit_file("netgen/sky130A_setup.tcl", "lvs", "test").read_text()
    mos = next(b for b in text.split("set devices {}") if "lappend devices sky130_fd_pr__nfet_01v8\n" in b)
    tol = set(re.findall(r"tolerance .*\{w ([0-9.]+)\}", mos))
    assert len(tol) == 1, tol
    return float(tol.pop())


def _top_devices(text, cell):
    """(name, W) of the MOS cards of subckt `cell`, in netlist order."""
    body = text.split(f".subckt {cell} ")[1].split(".ends")[0]
    return [(m.group(1), float(m.group(2))) for m in re.finditer(r"^X(\S+) .*?fet\S* W=([0-9.]+)", body, re.M)]


def test_width_fault_one_grid_step_wide_gives_property_error(clean):
    """The drawn-width fault at its edge: the narrowest lone device (the keeper MKR, no mirror twin) drawn one
    grid step wider is a step beyond netgen's tolerance, so LVS reports a property error."""
    name, w = "MKR", dict(_top_devices(_netlist(FAULT_CELL), clean["cell"]))["MKR"]
    assert GRID / w > _w_tolerance()
    r = lvs.netgen_lvs(lvs.extract_lvs(plant(clean, "width", device=name, extra=GRID), clean["cell"]),
                       clean["cell"], _netlist(FAULT_CELL))
    assert r["unique"] and r["pins_match"] and r["property_errors"] and not r["match"], r


# ---- cell LVS gates at their edge: real netgen runs on the clean cell's extracted netlist ------------------
@pytest.fixture(scope="module")
def lvs_layout(clean):
    return lvs.extract_lvs(Path(clean["gds"]), clean["cell"])


def _judge(lvs_layout, clean, schematic):
    r = lvs.netgen_lvs(lvs_layout, clean["cell"], schematic)
    return r, is_clean(0, 0, r, clean["area_um2"], area_row())


def _retext_w(text, name, dw):
    line = re.search(rf"^X{name} .*$", text, re.M).group(0)
    w = float(re.search(r" W=([0-9.]+)", line).group(1))
    return text.replace(line, line.replace(f" W={w:g}", f" W={round(w + dw, 3):g}"))


def test_cell_lvs_clean_matches_with_pins(lvs_layout, clean):
    r, ok = _judge(lvs_layout, clean, _netlist(FAULT_CELL))
    assert r["match"] and r["unique"] and r["pins_match"] and not r["property_errors"], r
    assert r["verdict"] == "Circuits match uniquely." and ok


def test_cell_lvs_w_one_grid_step_at_netgen_tolerance(lvs_layout, clean):
    """netgen's W tolerance is the edge: one grid step on a device where that step exceeds it is a property
    error and not clean; on a device where the same step stays inside it, LVS (rightly, by the kit's rule)
    still matches."""
    text, tol = _netlist(FAULT_CELL), _w_tolerance()
    devs = _top_devices(text, clean["cell"])
    over = min((d for d in devs if GRID / d[1] > tol), key=lambda d: d[1])
    inside = min((d for d in devs if GRID / d[1] < tol), key=lambda d: d[1])
    r, ok = _judge(lvs_layout, clean, _retext_w(text, over[0], GRID))
    assert r["property_errors"] and r["unique"] and r["pins_match"] and not r["match"] and not ok, (over, r)
    r, ok = _judge(lvs_layout, clean, _retext_w(text, inside[0], GRID))
    assert r["match"] and ok, (inside, r)


def _head(cell):
    return f".subckt {cell} CLK INP INN OUTP OUTN VDD VSS"


def _pin_fault(text, cell, how):
    head = _head(cell)
    assert head in text
    if how == "renamed":
        return text.replace(head, head.replace(" VSS", " VSSX"))
    if how == "dropped":
        return text.replace(head, head.replace(" OUTN", ""))
    # CLK and INP exchanged inside the cell, the pin list kept: each pin now names the other's net
    pre, body = text.split(head)
    body = re.sub(r"\bCLK\b", "@", body)
    body = re.sub(r"\bINP\b", "CLK", body).replace("@", "INP")
    return pre + head + body


@pytest.mark.parametrize("how", ["renamed", "dropped", "swapped"])
def test_cell_lvs_pin_mismatch_is_not_clean(lvs_layout, clean, how):
    r, ok = _judge(lvs_layout, clean, _pin_fault(_netlist(FAULT_CELL), clean["cell"], how))
    assert r["unique"] and not r["pins_match"] and not r["match"] and not ok, r


def test_cell_lvs_pin_order_alone_is_no_mismatch(lvs_layout, clean):
    """netgen pairs pins by name: the same pins in another order in the .subckt line match (the PEX netlist
    takes the schematic's order itself, pex.rename_subckt)."""
    text = _netlist(FAULT_CELL)
    head = _head(clean["cell"])
    r, ok = _judge(lvs_layout, clean, text.replace(head, head.replace("INP INN", "INN INP")))
    assert r["match"] and r["pins_match"] and ok, r


def test_cell_lvs_extra_device_is_not_clean(lvs_layout, clean):
    text = _netlist(FAULT_CELL)
    extra = "XMEXTRA OUTP CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1\n"
    end = f".ends {clean['cell']}"
    r, ok = _judge(lvs_layout, clean, text.replace(end, extra + end))
    assert not r["unique"] and not r["match"] and not ok, r


# ---- the clean verdict at its edges -----------------------------------------------------------------------
LVS_OK = {"match": True, "unique": True, "pins_match": True, "property_errors": False}


def _lyrdb(path, items):
    cats = "".join(f"<item><category>'poly.2'</category><cell>chimla_x</cell><values><value>edge-pair: "
                   f"(0,0;0,1)|(0.2,0;0.2,1)</value></values></item>" for _ in range(items))
    path.write_text("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database><categories><category>"
                    f"<name>poly.2</name></category></categories><cells><cell><name>chimla_x</name></cell></cells>"
                    f"<items>{cats}</items></report-database>\n")
    return path


@pytest.mark.parametrize("items, ok", [(0, True), (1, False)])
def test_clean_needs_an_empty_klayout_report(tmp_path, items, ok):
    n = sum(drc.count_lyrdb(_lyrdb(tmp_path / "x.lyrdb", items), "chimla_x").values())
    assert n == items
    assert is_clean(n, 0, LVS_OK, 100.0, area_row()) is ok


def test_clean_needs_magic_drc_zero():
    assert is_clean(0, 0, LVS_OK, 100.0, area_row())
    assert not is_clean(0, 1, LVS_OK, 100.0, area_row())


def test_clean_area_row_edge():
    row = area_row()
    assert row.sense == "max"
    assert is_clean(0, 0, LVS_OK, row.limit, row)
    assert not is_clean(0, 0, LVS_OK, math.nextafter(row.limit, math.inf), row)
    assert not is_clean(0, 0, LVS_OK, math.nan, row)


@pytest.mark.parametrize("flag, value", [("pins_match", False), ("property_errors", True), ("unique", False),
                                         ("match", False)])
def test_clean_needs_every_lvs_flag(flag, value):
    assert not is_clean(0, 0, {**LVS_OK, flag: value}, 100.0, area_row())


# ---- two jobs at once ---------------------------------------------------------------------------------------
def _job(root):
    """One job: draw the cell under `root`, then extract it (LVS and PEX) in this process's own folder."""
    info = build("strongarm", png=False, root=root)
    gds = Path(info["gds"])
    own_lvs = lvs.extract_lvs(gds, info["cell"])
    own_pex = pex.extract_pex(gds, info["cell"])
    assert own_pex.parent != gds.parent
    return (info, hashlib.sha256(gds.read_bytes()).hexdigest(), own_lvs.read_text(), own_pex.read_text(),
            str(own_pex.parent))


def test_two_builds_at_once_agree(tmp_path):
    """Both jobs draw the cell; the one that loses the rename checks its GDS hash against the published one and
    fails on a difference, so both succeeding means two identical drawings. Each then extracts in its own folder."""
    with ProcessPoolExecutor(2) as ex:
        a, b = ex.map(_job, [tmp_path, tmp_path])
    assert a[0] == b[0] and a[0]["gds_sha256"] == a[1] == b[1]
    assert a[2] == b[2] and a[3] == b[3] and a[4] != b[4]
    # the published folder: one per key, no staging left behind, the PEX netlist put there byte-identical
    assert [p.name for p in tmp_path.iterdir()] == [a[0]["key"]]
    assert extracted_netlist("strongarm", root=tmp_path) == a[3]
    # and the same text as the cell the benches use
    assert a[3] == extracted_netlist("strongarm")


# ---- bad input --------------------------------------------------------------------------------------------
def _cli(argv):
    p = argparse.ArgumentParser(prog="chimla")
    add_parser(p.add_subparsers(dest="cmd"))
    args = p.parse_args(argv)
    try:
        return args.fn(args)
    except ChimlaError as e:
        return f"chimla: error: {e}"


def test_unknown_topology_is_one_error_line(capsys):
    out = _cli(["layout", "--topology", "flash"])
    assert out.startswith("chimla: error: ") and "flash" in out and "\n" not in out
    assert "clean" not in capsys.readouterr().out


def test_missing_pdk_names_step_and_cell(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ChimlaError, match=r"^drc chimla_strongarm: "):
        drc.klayout_drc(BUILD / "strongarm" / "chimla_strongarm.gds", "chimla_strongarm")
    assert "clean" not in capsys.readouterr().out


def test_tool_failure_and_hang_guard_are_errors(tmp_path):
    with pytest.raises(ChimlaError, match=r"^lvs chimla_x: false exited with 1"):
        run(["false"], tmp_path, "lvs", "chimla_x", Guard(10, "false takes no time"), "x.log")
    with pytest.raises(ChimlaError, match=r"^extract chimla_x: sleep timed out after 0 s \(hang guard: sleep 5"):
        run(["sleep", "5"], tmp_path, "extract", "chimla_x", Guard(0.2, "sleep 5 takes 5 s"), "x.log")
