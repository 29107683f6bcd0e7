"""PVT corners: the names users type and the sets the benches sweep."""
import itertools

from .benches.harness import Conditions
from .errors import ChimlaError
from .pdk import check_corner, check_temp

PROCESS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40.0, 27.0, 125.0)
# CI's short form: typical and the two extremes the issue names
SHORT = (Conditions("tt", 27.0, 1.8), Conditions("ss", 125.0, 1.62), Conditions("ff", -40.0, 1.98))


def parse(corner: str, temp, vdd, spec) -> list[Conditions]:
    """'all' sweeps process x temperature x supply; 'short' is CI's three; otherwise one corner."""
    nominal = spec.vdd
    tol = float(spec.conditions["vdd_tolerance"])
    vdds = (round(nominal * (1 - tol), 3), nominal, round(nominal * (1 + tol), 3))
    if corner == "short":
        return list(SHORT)
    if corner == "all":
        temps = TEMPS if temp is None else (check_temp(float(temp)),)
        supplies = vdds if vdd is None else (float(vdd),)
        return [Conditions(p, t, v) for p, t, v in itertools.product(PROCESS, temps, supplies)]
    check_corner(corner)
    t = check_temp(float(temp)) if temp is not None else 27.0
    v = float(vdd) if vdd is not None else nominal
    if not 1.0 <= v <= 2.0:
        raise ChimlaError(f"supply {v} V is outside 1.0..2.0 V for 1.8 V devices")
    return [Conditions(corner, t, v)]
