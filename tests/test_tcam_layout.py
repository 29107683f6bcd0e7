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
FAULT = str(ROOT / "tests" / "cases" / "tcam_fault.txt")
SA = "strongarm"                      # the winner after extraction (report/compare.md) drives the array
OTHERS = ("doubletail", "dynbias")
EXTREMES = {"ss": ["--corner", "ss", "--temp", "125", "--vdd", "1.62"],
            "ff": ["--corner", "ff", "--temp", "-40", "--vdd", "1.98"]}


# a hang guard, not a limit: one pattern run on the extracted 8x8 array took 44-66 s here (ngspice 8x8 C-only
# extraction, two runs beside other sessions' simulations, load average 6-7)
PATTERN_GUARD_S = 3600


def _tcam(*args):
    try:
        return subprocess.run([sys.executable, "-m", "chimla.tcam.cli", "tcam", *args], capture_output=True,
                              text=True, cwd=ROOT, timeout=PATTERN_GUARD_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"chimla tcam {' '.join(args)} timed out after {PATTERN_GUARD_S} s (hang guard: a pattern run "
                    "on the extracted 8x8 array takes about a minute)")


@pytest.fixture(scope="module")
def clean():
    info = tl.current(8, 8, SA)
    return info, tl.signoff(8, 8, SA, info)


@pytest.fixture(scope="module")
def runs(clean):
    # the clean extraction at tt and at the two extremes, and the faulty one: four ngspice processes, two at a time
    info, res = clean
    bad = tl.fault_signoff(info, 0, 3)
    jobs = {"tt": ("--netlist", res["pex"], "--pattern", SMOKE),
            "fault": ("--netlist", bad["pex"], "--pattern", FAULT)}
    jobs.update({k: ("--netlist", res["pex"], "--pattern", SMOKE, *v) for k, v in EXTREMES.items()})
    with ThreadPoolExecutor(2) as ex:
        out = dict(zip(jobs, ex.map(lambda a: _tcam(*a), jobs.values())))
    return out, bad


def test_array_layout_is_drc_clean_and_lvs_matches(clean):
    info, res = clean
    assert res["drc"] == 0, res["drc_rules"]
    assert res["lvs"]["match"] and res["lvs"]["verdict"] == "Circuits match uniquely."
    assert not res["lvs"]["property_errors"] and not res["lvs"]["pin_errors"]
    # one SA cell per row, instanced from chimla.layout's GDS, not redrawn; the VREF generator is drawn too
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(info["gds"])
    top = ly.cell(info["cell"])
    names = [i.cell.name for i in top.each_inst()]
    assert names.count(f"chimla_{SA}") == 8 and names.count("chimla_tcam_cell") == 64
    assert names.count("chimla_tcam_vdiode") == array.VREF_STACK and names.count("chimla_tcam_vdecap") == 1
    assert not any(n.startswith(("sky130_fd_sc", "sky130_fd_bd")) for n in (c.name for c in ly.each_cell()))
    # every pin of the schematic is a port of the extraction
    ports = array.subckt_ports(open(res["pex"]).read(), info["cell"])
    assert sorted(ports) == sorted(array.pins(8, 8))
    assert all(15 < c < 80 for c in res["ml_cap_ff"].values())


def _vref_mv(stdout):
    import re
    m = re.search(r"on-array generator gave (\d+) \.\. (\d+) mV", stdout)
    assert m, stdout
    return int(m.group(1)), int(m.group(2))


@pytest.mark.parametrize("corner, vdd", [("tt", 1.8), ("ss", 1.62), ("ff", 1.98)])
def test_pattern_passes_on_extracted_array(runs, corner, vdd):
    p = runs[0][corner]
    assert p.returncode == 0, p.stdout + p.stderr
    assert "PASS" in p.stdout and "0 wrong rows" in p.stdout
    # VREF comes from the extracted generator: VDD/2 within the strobe kick
    lo, hi = _vref_mv(p.stdout)
    assert 0.48 * vdd < lo / 1e3 <= hi / 1e3 < 0.52 * vdd


def test_planted_ml_sl_short_is_caught_by_lvs_and_by_the_pattern(runs):
    out, bad = runs
    faulty = out["fault"]
    assert not bad["lvs"]["match"]
    assert bad["lvs"]["verdict"] == "Netlists do not match." or bad["lvs"]["pin_errors"]
    assert faulty.returncode == 1, faulty.stdout + faulty.stderr
    assert "row 0: expected match, got miss" in faulty.stdout


def test_wire_r_of_match_and_search_lines_is_measured_and_small(clean):
    # extresist on the same flat copy (~25 s): the R+C netlist keeps every device and port, and the metal R of
    # each ML/SL/SLB times its C stays under 1 % of the 2 ns from search enable to strobe
    from pathlib import Path
    from chimla.tcam import bench, signoff as so
    info, res = clean
    rc = so.extract_rc(Path(info["flat_gds"]), info["cell"], array.pins(8, 8))
    text = rc.read_text()
    lvs = Path(res["pex"]).read_text()
    count = lambda t: sum(ln[:1] in "Xx" for ln in t.splitlines())           # noqa: E731
    assert count(text) == count(lvs) > 1400
    assert sorted(array.subckt_ports(text, info["cell"])) == sorted(array.pins(8, 8))
    window = (bench.F["clk"] - bench.F["se"][0]) * 10e-9
    for net in [f"ML{r}" for r in range(8)] + [f"SL{c}" for c in range(8)] + [f"SLB{c}" for c in range(8)]:
        r_wire = so.wire_ohm(rc, net)
        assert r_wire > 0, net                      # extresist did split the net: R is really there
        assert r_wire * so.total_cap_ff(Path(res["pex"]), net) * 1e-15 < 0.01 * window, net


def _other_sa_signoff(sa):
    # a 2x2 array: each row's SA sits in the same row pitch, beside the same periphery and VREF generator
    # whatever the row count, so two rows show the other cells fit and match (27 s against 3.9 min for 8x8;
    # the 8x8 is held with the SA that drives it, above)
    from pathlib import Path
    from chimla.tcam import signoff as so
    info = tl.current(2, 2, sa)
    rules = so.klayout_drc(info)
    return rules, so.netgen_lvs(so.extract_lvs(Path(info["flat_gds"]), info["cell"]), info)


@pytest.fixture(scope="module")
def other_sas():
    # the two arrays are drawn (single-threaded Python routing) and signed off in two processes side by side
    from concurrent.futures import ProcessPoolExecutor
    sas = OTHERS
    with ProcessPoolExecutor(2) as ex:
        return dict(zip(sas, ex.map(_other_sa_signoff, sas)))


@pytest.mark.parametrize("sa", OTHERS)
def test_other_sense_amplifiers_lay_out_and_match(other_sas, sa):
    rules, lvs = other_sas[sa]
    assert rules["drc"] == 0, rules["drc_rules"]
    assert lvs["match"], lvs


@pytest.mark.parametrize("args,needle", [
    (["--layout", "--netlist", "x.spice"], "--layout takes no"),
    (["--layout", "--sa", "nosuch"], "nosuch"),
    (["--layout", "--rows", "0"], "rows"),
    (["--rc"], "--rc needs --layout"),
    (["--layout", "--corner", "short", "--vdd", "1.8"], "--corner short sets its own"),
])
def test_bad_layout_input_is_one_line_exit_2(args, needle):
    p = _tcam(*args, "--pattern", SMOKE)
    assert p.returncode == 2
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and lines[0].startswith("chimla: error:") and needle in lines[0], p.stderr
