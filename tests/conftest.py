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
