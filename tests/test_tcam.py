"""The NOR TCAM array at transistor level: patterns pass, bad input is refused, a planted ML-SL short is caught."""
import subprocess
import sys

import pytest

from chimla import ROOT
from chimla.errors import ChimlaError
from chimla.tcam import array, bench, pattern

CASES = ROOT / "tests" / "cases"
SA = "strongarm"                      # the winner after extraction drives the array


@pytest.fixture(scope="module")
def clean_run(spec):
    # walk1 and the corner words run as two ngspice processes side by side (~1 min on 2 cores)
    pats = [(n, pattern.parse(CASES / f"{n}.txt", 8, 8)) for n in ("walk1", "corners")]
    s = bench.Setup(8, 8, SA)
    return pats, bench.run(pats, s)


def test_walk1_and_corner_words_pass_on_8x8(clean_run, spec):
    pats, results = clean_run
    for (name, ops), res in zip(pats, results):
        assert res.passed, f"{name}: {res.failures}"
        assert len(res.searches) == sum(op.kind == "search" for op in ops)
    fg = bench.figures(results, spec.rows["offset"].limit * 1e-3, spec.rows["noise"].limit * 1e-3)
    # both kinds of row were seen, and the margin holds the spec's 3 sigma
    assert fg.v_match_min is not None and fg.v_mis1_max is not None
    assert fg.margin_v / fg.sigma_v >= spec.rows["margin"].limit
    lo, hi = fg.vref_window
    assert lo < fg.vref_range[0] <= fg.vref_range[1] < hi
    # VREF from the on-array generator: VDD/2, within the strobe kick and the stack's leakage
    assert 0.48 * 1.8 < fg.vref_range[0] <= fg.vref_range[1] < 0.52 * 1.8, fg.vref_range
    assert fg.v_match_eval_min > fg.vref_range[1]                     # kickback must not cross VREF
    assert 0 < fg.e_bit_j < 100e-15 and 0 < fg.t_ml_s < 1e-9


def test_planted_ml_sl_short_is_caught():
    # 3 cycles: row 0 stores a word matching the key; shorted to SL3 its ML is pulled low
    ops = pattern.parse(CASES / "tcam_fault.txt", 8, 8)
    res = bench.run([("fault", ops)], bench.Setup(8, 8, SA, short=(0, 3)))[0]
    assert not res.passed
    assert any("row 0: expected match, got miss" in f for f in res.failures)


def test_short_renames_only_one_row_net():
    text = array.array_netlist(8, 8, SA)
    faulty = array.plant_ml_sl_short(text, 8, 8, 0, 3)
    assert " ML0 " in text and " ML0 " not in faulty and " ML1 " in faulty
    assert faulty.count(" SL3 ") == text.count(" SL3 ") + text.count(" ML0 ")


def test_netlist_holds_only_kit_transistors():
    text = array.array_netlist(8, 8, SA, vref_gen=True)
    body = text[text.index(".subckt chimla_tcam_cell"):]
    devices = [ln.split() for ln in body.splitlines() if ln[:1].upper() == "X"]
    models = {[w for w in d if "=" not in w][-1] for d in devices}
    assert {m for m in models if not m.startswith("chimla_")} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
    assert not any(ln[:1].upper() in "RCLVIS" for ln in body.splitlines() if ln.strip() and ln[0] not in "*+.")
    cell = body[:body.index(".ends chimla_tcam_cell")]
    assert sum(ln.startswith("X") for ln in cell.splitlines()) == 16


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "chimla.tcam.cli", "tcam", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)     # hang guard: each refusal takes ~2 s


@pytest.mark.parametrize("args, needle", [
    (["--pattern", str(CASES / "tcam_malformed.txt")], "tcam_malformed.txt line 4: word '00200000' may hold only"),
    (["--rows", "17", "--pattern", str(CASES / "walk1.txt")], "out of range"),
    (["--cols", "0", "--pattern", str(CASES / "walk1.txt")], "out of range"),
    (["--sa", "flashadc", "--pattern", str(CASES / "walk1.txt")], "unknown topology 'flashadc'"),
    (["--rows", "4", "--pattern", str(CASES / "walk1.txt")], "walk1.txt line 9: row 4 is outside the array"),
    (["--pattern", str(CASES / "no_such.txt")], "pattern file not found"),
    (["--corner", "short", "--temp", "27", "--pattern", str(CASES / "walk1.txt")], "sets its own temperatures"),
    (["--corner", "xx", "--pattern", str(CASES / "walk1.txt")], "xx"),
    (["--vref", "0.8", "--netlist", "x.spice", "--pattern", str(CASES / "walk1.txt")], "schematic array only"),
])
def test_bad_input_one_line_exit_2(args, needle, tmp_path):
    out = tmp_path / "net.spice"
    p = _cli(*args, "--write-netlist", str(out))
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and needle in lines[0], p.stderr
    assert not out.exists()


@pytest.mark.parametrize("line, why", [
    ("frobnicate 1 2", "unknown operation 'frobnicate'"),
    ("write 0", "'write' takes a row and a word"),
    ("write x 10000000", "row 'x' is not a decimal number"),
    ("write 0 1000000", "has 7 characters, the array has 8 columns"),
    ("search 10000000 1000000", "has 7 characters, the array has 8 rows"),
    ("search 10000000 1000000a", "may hold only 1 (match), 0 (miss) and -"),
    ("search 10000000 1-------", "row 0 was never written"),
])
def test_parser_names_file_line_and_why(line, why, tmp_path):
    f = tmp_path / "p.txt"
    f.write_text("# header\n\n" + line + "   # trailing comment\nsearch XXXXXXXX --------\n")
    with pytest.raises(ChimlaError) as e:
        pattern.parse(f, 8, 8)
    assert f"{f} line 3: " in str(e.value) and why in str(e.value)


def test_parser_catches_a_wrong_expectation(tmp_path):
    f = tmp_path / "p.txt"
    f.write_text("write 0 1X0XXXXX\nsearch 11000000 0-------\n")
    with pytest.raises(ChimlaError, match="line 2: row 0 expected '0' but stored word 1X0XXXXX"):
        pattern.parse(f, 8, 8)


def test_committed_patterns_cover_the_corner_words():
    ops = pattern.parse(CASES / "corners.txt", 8, 8)
    words = {op.word for op in ops if op.kind == "write"}
    assert {"00000000", "11111111", "XXXXXXXX", "01010101", "10101010"} <= words
    # every stored word with a care bit has a search key exactly one bit off it
    stored = [op.word for op in ops if op.kind == "write"]
    keys = [op.word for op in ops if op.kind == "search"]
    for w in stored:
        if w != "XXXXXXXX":
            assert any(pattern.mismatches(w, k) == 1 for k in keys), w


def test_extracted_netlist_ports_are_matched_by_name():
    text = array.array_netlist(8, 8, SA)
    swapped = text.replace(".subckt chimla_tcam_8x8 CLK PREB", ".subckt chimla_tcam_8x8 PREB CLK")
    assert array.ports_in_file_order(swapped, 8, 8, "x")[:2] == ["PREB", "CLK"]
    with pytest.raises(ChimlaError, match="missing miss7; unexpected missx"):
        array.ports_in_file_order(text.replace(" MISS7 ", " MISSX "), 8, 8, "x.spice")
