"""Layout sign-off of the three rivals and the planted layout faults (issue 4).

Each rival: KLayout DRC (kit deck, full) 0, Magic DRC 0, netgen LVS unique match without property errors,
area within the spec row, a PEX netlist with the schematic's subckt name and pins. Then four faults planted
into copies of the clean double-tail layout must each be caught.
"""
import argparse
import copy
import re

import pytest

from chimla import TOPOLOGIES
from chimla.errors import ChimlaError
from chimla.layout import (PREAMP_NODES, area_um2, couplings, cp_from_extraction, current, extracted_netlist,
                           signoff, _netlist)
from chimla.layout import drc, lvs
from chimla.layout.cli import add_parser
from chimla.layout.faults import plant
from chimla.layout.generate import BUILD, generate
from chimla.layout.tools import run
from chimla.netlist import cell_netlist, load_sizes


@pytest.fixture(scope="module", params=TOPOLOGIES)
def result(request):
    return signoff(request.param)


def test_rival_is_clean(result, spec):
    t = result["topology"]
    assert result["drc"] == 0, f"{t}: KLayout DRC {result['drc_rules']}"
    assert result["magic_drc"] == 0, f"{t}: Magic DRC {result['magic_drc_rules']}"
    assert result["lvs"]["unique"] and result["lvs"]["match"], f"{t}: LVS, see {result['lvs']['report']}"
    assert not result["lvs"]["property_errors"]
    assert 0 < result["area_um2"] == area_um2(t)
    assert spec.rows["area"].passes(result["area_um2"]), f"{t}: area {result['area_um2']} µm²"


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


def test_layout_follows_sizes():
    """The generator is parametric: other W, L, fingers and Ctail still give a clean, matching cell."""
    t = "dynbias"
    d = copy.deepcopy(load_sizes(t))
    d["M1"].update(w=2.4, l=0.5, nf=2)
    d["MLP"].update(w=1.6, nf=2)
    d["MLN"].update(w=0.84, l=0.18, nf=2)
    d["CTAIL"].update(w=5.0, l=4.0)
    info = generate(t, d, BUILD / "param" / t)
    gds = BUILD / "param" / t / f"chimla_{t}.gds"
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


@pytest.mark.parametrize("fault", ["short", "open"])
def test_fault_short_or_open_fails_lvs(clean, fault):
    r = _lvs(clean, fault)
    assert not r["match"] and not r["unique"]


def test_fault_width_gives_property_error(clean):
    r = _lvs(clean, "width")
    assert r["unique"] and r["property_errors"] and not r["match"]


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


def test_tool_failure_and_timeout_are_errors(tmp_path):
    with pytest.raises(ChimlaError, match=r"^lvs chimla_x: false exited with 1"):
        run(["false"], tmp_path, "lvs", "chimla_x", 10, "x.log")
    with pytest.raises(ChimlaError, match=r"^extract chimla_x: sleep timed out"):
        run(["sleep", "5"], tmp_path, "extract", "chimla_x", 0.2, "x.log")
