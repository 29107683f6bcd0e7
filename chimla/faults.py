"""Planted schematic faults: each must make the spec check fail (CI proves it). Never committed as sizes."""
import copy
import math
import re

from . import netlist


def ctail_third(devices: dict) -> dict:
    """Dynamic bias with Ctail cut to a third (MIM area / 3)."""
    d = copy.deepcopy(devices)
    k = 1 / math.sqrt(3)
    d["CTAIL"] = {"w": round(d["CTAIL"]["w"] * k, 3), "l": round(d["CTAIL"]["l"] * k, 3)}
    return d


def half_width_input(topology: str, devices: dict) -> str:
    """The cell netlist with input device M2 (gate on INN) at half its width; M1 untouched."""
    text = netlist.cell_netlist(topology, devices)
    w = devices["M1"]["w"]
    out, n = re.subn(rf"^(XM2 .*\bW=){w}\b", rf"\g<1>{w / 2:g}", text, count=1, flags=re.M)
    if n != 1:
        raise RuntimeError(f"no XM2 with W={w} in the {topology} netlist")
    return out
