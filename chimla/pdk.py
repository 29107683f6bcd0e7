"""Where the SKY130 kit lives and what it offers (corners, model library, ngspice init)."""
import os
from functools import lru_cache
from pathlib import Path

import yaml

from . import ROOT
from .errors import ChimlaError


@lru_cache(maxsize=1)
def tech() -> dict:
    with open(ROOT / "tech" / "sky130.yaml") as f:
        return yaml.safe_load(f)


KIT = "sky130A"          # the one process this project is drawn and characterised in (tech/)


def pdk_root() -> Path:
    kit = os.environ.get("PDK", KIT)
    if kit != KIT:
        raise ChimlaError(f"kit '{kit}' (PDK) is not supported: Chimla's sizes, layout rules and models are {KIT}'s")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ChimlaError(f"PDK_ROOT is not set: point it at the folder that holds {KIT}")
    path = Path(root)
    if not (path / KIT).is_dir():
        held = sorted(p.name for p in path.iterdir() if p.is_dir()) if path.is_dir() else []
        raise ChimlaError(f"no {KIT} under PDK_ROOT={root}" + (f" (it holds {', '.join(held)})" if held else ""))
    return path


def model_lib() -> Path:
    lib = pdk_root() / tech()["models"]["lib"]
    if not lib.is_file():
        raise ChimlaError(f"model library missing: {lib}")
    return lib


def spinit() -> Path:
    return pdk_root() / tech()["models"]["spinit"]


def check_corner(corner: str) -> str:
    corners = tech()["models"]["corners"]
    if corner not in corners:
        raise ChimlaError(f"unknown corner '{corner}': choose one of {', '.join(corners)}")
    return corner


def check_temp(temp: float) -> float:
    lo, hi = tech()["models"]["temp_range_c"]
    if not lo <= temp <= hi:
        raise ChimlaError(f"temperature {temp} °C is outside the models' range {lo}..{hi} °C")
    return temp
