"""Layout of the 8x8 NOR TCAM (issue 5): DRC 0 on the kit deck, LVS match with sizes, the pattern passing on the
extracted netlist, and a planted ML-SL metal short caught by LVS and by the pattern on its extraction."""
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from chimla import ROOT
from chimla.tcam import array
from chimla.tcam import layout as tl

SMOKE = str(ROOT / "tests" / "cases" / "tcam_smoke.txt")


def _tcam(*args):
    return subprocess.run([sys.executable, "-m", "chimla.tcam.cli", "tcam", *args], capture_output=True, text=True,
                          cwd=ROOT, timeout=900)


@pytest.fixture(scope="module")
def clean():
    info = tl.current(8, 8, "dynbias")
    return info, tl.signoff(8, 8, "dynbias", info)


@pytest.fixture(scope="module")
def runs(clean):
    # the clean and the faulty extraction each run the smoke pattern, side by side (two ngspice processes)
    info, res = clean
    bad = tl.fault_signoff(info, 0, 3)
    with ThreadPoolExecutor(2) as ex:
        good, faulty = ex.map(lambda n: _tcam("--netlist", n, "--pattern", SMOKE), (res["pex"], bad["pex"]))
    return good, faulty, bad


def test_array_layout_is_drc_clean_and_lvs_matches(clean):
    info, res = clean
    assert res["drc"] == 0, res["drc_rules"]
    assert res["lvs"]["match"] and res["lvs"]["verdict"] == "Circuits match uniquely."
    assert not res["lvs"]["property_errors"] and not res["lvs"]["pin_errors"]
    # one SA cell per row, instanced from chimla.layout's GDS, not redrawn
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(info["gds"])
    top = ly.cell(info["cell"])
    names = [i.cell.name for i in top.each_inst()]
    assert names.count("chimla_dynbias") == 8 and names.count("chimla_tcam_cell") == 64
    assert not any(n.startswith(("sky130_fd_sc", "sky130_fd_bd")) for n in (c.name for c in ly.each_cell()))
    # every pin of the schematic is a port of the extraction
    ports = array.subckt_ports(open(res["pex"]).read(), info["cell"])
    assert sorted(ports) == sorted(array.pins(8, 8))
    assert all(15 < c < 80 for c in res["ml_cap_ff"].values())


def test_pattern_passes_on_extracted_array(runs):
    good, _, _ = runs
    assert good.returncode == 0, good.stdout + good.stderr
    assert "PASS" in good.stdout and "0 wrong rows" in good.stdout


def test_planted_ml_sl_short_is_caught_by_lvs_and_by_the_pattern(runs):
    _, faulty, bad = runs
    assert not bad["lvs"]["match"]
    assert bad["lvs"]["verdict"] == "Netlists do not match." or bad["lvs"]["pin_errors"]
    assert faulty.returncode == 1, faulty.stdout + faulty.stderr
    assert "expected match, got miss" in faulty.stdout


@pytest.mark.parametrize("sa", ["strongarm", "doubletail"])
def test_other_sense_amplifiers_lay_out_and_match(sa):
    from chimla.tcam import signoff as so
    from pathlib import Path
    info = tl.current(8, 8, sa)
    rules = so.klayout_drc(info)
    assert rules["drc"] == 0, rules["drc_rules"]
    lvs = so.netgen_lvs(so.extract_lvs(Path(info["flat_gds"]), info["cell"]), info)
    assert lvs["match"], lvs


@pytest.mark.parametrize("args,needle", [
    (["--layout", "--netlist", "x.spice"], "--layout takes no"),
    (["--layout", "--sa", "nosuch"], "nosuch"),
    (["--layout", "--rows", "0"], "rows"),
])
def test_bad_layout_input_is_one_line_exit_2(args, needle):
    p = _tcam(*args, "--pattern", SMOKE)
    assert p.returncode == 2
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and lines[0].startswith("chimla: error:") and needle in lines[0], p.stderr
