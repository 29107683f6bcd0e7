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


def _measure(spec, view):
    """Every rival at CI's short corners in one view, every row, through the result store (a record is reused
    only while its netlist, spec and bench code are current). The MC size and seed are the spec's `ci` plan."""
    from chimla import TOPOLOGIES, corners, layout, results
    # the dynamic bias first: after extraction it is slower than the short noise window and re-measures its
    # noise at a longer period (the longest job here), so it should not start last and leave a core idle
    tasks = [(t, c) for t in sorted(TOPOLOGIES, key=lambda t: t != "dynbias") for c in corners.SHORT]
    res = results.measure(spec, tasks, view, spec.mc_runs(view), spec.ci["seed"])
    for r in res:
        r.figures["area"] = layout.area_um2(r.topology)
    return res


@pytest.fixture(scope="session")
def short_results(spec):
    """The schematic of every rival at the short corners: the check, noise, compare and ledger tests share it."""
    return _measure(spec, "schematic")


@pytest.fixture(scope="session")
def extracted_results(spec):
    """The extracted layouts (PEX, Magic R+C, noise on the PEX devices) of every rival at the same corners: no
    rival is held at fewer corners than another."""
    return _measure(spec, "extracted")


def _vcm(spec, view):
    from chimla import TOPOLOGIES, report
    return report.vcm_records(spec, TOPOLOGIES, view=view)


@pytest.fixture(scope="session")
def vcm_schematic(spec, short_results):
    """Noise over the VCM range at tt on the schematic; the VREF point is the check's own tt record, reused."""
    return _vcm(spec, "schematic")


@pytest.fixture(scope="session")
def vcm_extracted(spec, extracted_results):
    """The same on the extracted layouts, when CI's plan holds it (ci.vcm_views in spec/mlsa.yaml); else {}."""
    return _vcm(spec, "extracted") if "extracted" in spec.ci["vcm_views"] else {}


@pytest.fixture(scope="session")
def vcm_results(spec, vcm_schematic, vcm_extracted):
    got = {"schematic": vcm_schematic, "extracted": vcm_extracted}
    return {v: got[v] for v in spec.ci["vcm_views"]}


@pytest.fixture(scope="session")
def areas():
    from chimla import TOPOLOGIES, layout
    return {t: layout.area_um2(t) for t in TOPOLOGIES}
