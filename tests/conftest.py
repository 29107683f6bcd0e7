import os
import shutil

import pytest

from chimla import ROOT
from chimla import spec as specmod


def pytest_collection_modifyitems(config, items):
    if not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None:
        raise pytest.UsageError("tests need ngspice and PDK_ROOT with sky130A: they measure, they do not skip")


@pytest.fixture(scope="session")
def spec():
    return specmod.load(ROOT / "spec" / "mlsa.yaml")


@pytest.fixture(scope="session")
def short_results(spec):
    """Every rival at CI's short corners (schematic, 30 MC runs, seed 1), through the result store: the check
    test and the compare test share one simulation, and a record is reused only while its netlist is current."""
    from chimla import TOPOLOGIES, corners, layout, results
    res = results.measure(spec, [(t, c) for t in TOPOLOGIES for c in corners.SHORT], "schematic", 30, 1)
    for r in res:
        r.figures["area"] = layout.area_um2(r.topology)
    return res


@pytest.fixture(scope="session")
def extracted_results(spec):
    """The extracted layouts (PEX, Magic R+C), every row, through the same result store: the rivals that meet
    the specification after extraction (SIGNED: the StrongARM, the product's answer and the TCAM's sense
    amplifier, and the double tail) at CI's three short corners, the dynamic bias at tt. Why not all nine: a
    PEX transient (Magic's R network, ~100-150 resistors) costs ~3 s against ~0.3 s for the schematic, and the
    dynamic bias, slower than the noise bench's 1.4 ns window after extraction, has its noise re-measured at up
    to the spec's 10 ns period (~3x the cost); its extremes (where it fails delay and offset,
    docs/dynbias_extracted.md) are in report/compare.md. The MC is 10 runs per corner (not 30); larger runs are
    `make mc`."""
    from chimla import TOPOLOGIES, corners, layout, results
    # the dynamic bias first: after extraction it is slower than the short noise window and re-measures it at a
    # longer period (the longest job here), so it should not start last and leave a core idle at the end
    tasks = [(t, c) for t in sorted(TOPOLOGIES, key=lambda t: t in SIGNED)
             for c in (corners.SHORT if t in SIGNED else corners.SHORT[:1])]
    res = results.measure(spec, tasks, "extracted", PEX_RUNS, 1)
    for r in res:
        r.figures["area"] = layout.area_um2(r.topology)
    return res


@pytest.fixture(scope="session")
def vcm_results(spec, short_results):
    """Noise over the VCM range (both ends, the centre, VREF) of every rival at tt on the schematic, through the
    result store; the VREF point is the check's own tt noise record (short_results), not a second run."""
    from chimla import TOPOLOGIES, report
    return report.vcm_records(spec, TOPOLOGIES)


PEX_RUNS = 10
WINNER = "strongarm"
# the rivals whose laid-out cell meets every row after extraction at the three short corners (report/compare.md)
SIGNED = ("strongarm", "doubletail")
