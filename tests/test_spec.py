"""The spec table keeps every row of the brief, with the brief's figure beside the limit in force."""
import subprocess
import sys

import pytest

from chimla import ROOT
from chimla import spec as specmod
from chimla.errors import ChimlaError

BRIEF = {"noise": 1.0, "offset": 10.0, "delay": 1.5, "energy": 200.0, "kickback": 20.0, "area": 120.0, "margin": 3.0}


def test_every_brief_row_with_its_figure(spec):
    assert set(spec.rows) == set(BRIEF)
    for key, figure in BRIEF.items():
        row = spec.rows[key]
        assert row.brief_limit == figure
        assert row.limit == figure or row.reason


def test_conditions(spec):
    c = spec.conditions
    assert c["vdd_v"] == 1.8 and c["f_strobe_hz"] == 100e6 and c["c_ml_f"] == 50e-15 and c["dvin_delay_v"] == 5e-3


@pytest.mark.parametrize("case,needle", [
    ("spec_missing_field.yaml", "lacks field 'unit'"),
    ("spec_malformed.yaml", "not valid YAML"),
    ("spec_missing_row.yaml", "row 'margin' of the brief is missing"),
    ("spec_revised_no_reason.yaml", "revised without a 'reason'"),
])
def test_bad_spec_files(case, needle):
    with pytest.raises(ChimlaError, match=needle):
        specmod.load(ROOT / "tests" / "cases" / case)


@pytest.mark.parametrize("argv,needle", [
    (["size", "--topology", "foo"], "unknown topology 'foo'"),
    (["size", "--spec", "tests/cases/spec_malformed.yaml"], "not valid YAML"),
    (["size", "--spec", "tests/cases/nope.yaml"], "spec file not found"),
    (["bench", "decide", "--corner", "xx"], "unknown corner 'xx'"),
    (["bench", "decide", "--temp", "200"], "outside the models' range"),
])
def test_cli_bad_input_one_line_exit_2(argv, needle, tmp_path):
    before = sorted(p.name for p in (ROOT / "sizes").glob("*"))
    p = subprocess.run([sys.executable, "-m", "chimla.cli", *argv], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and needle in lines[0] and "Traceback" not in p.stderr
    assert sorted(p.name for p in (ROOT / "sizes").glob("*")) == before


@pytest.mark.parametrize("how", ["PDK_ROOT", "PDK"])
def test_wrong_kit_is_one_line_exit_2(how, tmp_path):
    """A kit that is not on this machine: the made-up name `nokit`, as a PDK_ROOT holding only nokit/ or as
    PDK=nokit. One line, exit 2, nothing written."""
    import os
    (tmp_path / "nokit").mkdir()
    env = {**os.environ, "PDK_ROOT": str(tmp_path)} if how == "PDK_ROOT" else {**os.environ, "PDK": "nokit"}
    before = sorted(p.name for p in (ROOT / "sizes").glob("*"))
    for argv in (["bench", "decide", "--topology", "dynbias"], ["layout", "--topology", "strongarm"]):
        p = subprocess.run([sys.executable, "-m", "chimla.cli", *argv], cwd=ROOT, capture_output=True, text=True,
                           env=env)
        lines = p.stderr.strip().splitlines()
        assert p.returncode == 2 and len(lines) == 1 and "Traceback" not in p.stderr, p.stderr
        assert "nokit" in lines[0] and ("no sky130A" in lines[0] or "not supported" in lines[0]), lines[0]
    assert sorted(p.name for p in (ROOT / "sizes").glob("*")) == before
