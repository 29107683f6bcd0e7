"""The reduced model library (pdk.model_lib: the kit's sections with models_fet.spice cut to the two MOS devices
the cells use) against the kit's full library: the same devices at the same biases give the same currents and
charges, at every process corner CI simulates and in the mismatch sections with a fixed seed (the same draws),
so no figure depends on which of the two a deck loads."""
import re

import pytest

from chimla import pdk
from chimla.errors import ChimlaError
from chimla.ngspice import run

DECK = """* model library equivalence: {which}
.lib "{lib}" {section}
.temp {temp}
XN DN G 0 0 {nfet} W=0.75 L=0.15 nf=1
XNL DNL G 0 0 {nfet} W=2.5 L=0.4 nf=1
XP DP GP VDD VDD {pfet} W=1.0 L=0.15 nf=1
XC CT 0 {mim} W=6.5 L=6.5
VDD VDD 0 1.8
VG G 0 0.8
VGP GP 0 0.9
VDN DN 0 0.9
VDNL DNL 0 0.05
VDP DP 0 0.9
VC CT 0 PULSE(0 1.8 0 1n 1n 10n 20n)
.control
option numdgt=10
{mc}
op
let idn = -i(VDN)
let idnl = -i(VDNL)
let idp = -i(VDP)
print idn
print idnl
print idp
tran 10p 1n
meas tran qc integ i(VC) from=0 to=1n
quit
.endc
.end
"""
NUM = re.compile(r"^(\S+)\s*=\s*(\S+)", re.M)


def _figures(lib, section, temp, mc, which):
    dev = pdk.tech()["devices"]
    out, _ = run(DECK.format(lib=lib, section=section, temp=temp, mc=mc, which=which, **dev),
                 f"models_{which}_{section}")
    return {k.lower(): float(v) for k, v in NUM.findall(out) if k.lower() in ("idn", "idnl", "idp", "qc")}


@pytest.mark.parametrize("section,temp,mc", [("tt", 27, ""), ("ss", 125, ""), ("ff", -40, ""),
                                              ("ss_mm", 125, "setseed 7\nmc_source")])
def test_reduced_library_equals_the_kits(section, temp, mc):
    small = _figures(pdk.model_lib(), section, temp, mc, "reduced")
    full = _figures(pdk.full_model_lib(), section, temp, mc, "full")
    print(f"{section} {temp} °C: " + ", ".join(f"{k} {v:.6e}/{full.get(k, float('nan')):.6e}" for k, v in small.items()))
    assert set(small) == set(full) and len(small) == 4, (small, full)
    for k in small:
        assert small[k] == pytest.approx(full[k], rel=1e-9, abs=1e-18), f"{section}: {k} {small[k]} vs {full[k]}"
        assert small[k] != 0.0


def test_a_device_the_kit_lacks_is_one_clear_error():
    text = pdk.full_model_lib().parent.joinpath("continuous", "models_fet.spice").read_text()
    with pytest.raises(ChimlaError, match="nokit_fet"):
        pdk._cut_subckts(text, ("sky130_fd_pr__nfet_01v8", "nokit_fet"))
