"""The brief's energy and gain relations with Cp from the extraction (issue 4): the arithmetic is computed from
measured numbers, and it must be consistent with the measured energy of the same transient."""
import pytest

from chimla import TOPOLOGIES, cp_check
from chimla.benches import harness as H


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_preamp_energy_from_extracted_cp(topology, spec):
    r = cp_check.preamp(topology, spec, H.Conditions("tt", 27.0, 1.8))
    print("\n" + cp_check.text(r))
    assert r["cp_wire_ff"] > 0.5, "no wiring C read from the extraction"
    assert 0 <= r["vd1"] <= 1.8 and 0 <= r["vd2"] <= 1.8
    # the pre-amp is one part of the energy per decision, never more than all of it
    assert 0 < r["e_preamp_fj"] < r["e_measured_fj"]
    if topology == "dynbias":
        assert r["e_preamp_fj"] < 2 * r["cp_ff"] * spec.vdd ** 2        # partial discharge saves energy
