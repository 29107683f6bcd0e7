"""Each rival resolves ±5 mV around VREF at tt / 27 °C / 1.8 V with the ML floating on 50 fF."""
import pytest

from chimla import TOPOLOGIES
from chimla.benches import decide, harness


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_resolves_5mv_at_tt(topology, spec):
    res = decide.run(topology, spec, harness.Conditions("tt", 27.0, 1.8))
    for r in res:
        assert r["decision"] == r["expected"], f"{topology} decided {r['decision']} at {r['dvin_mv']} mV"
        assert r["delay_ns"] <= spec.rows["delay"].limit
