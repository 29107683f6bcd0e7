"""Where the SKY130 kit lives and what it offers (corners, model library, ngspice init)."""
import hashlib
import os
import threading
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


def full_model_lib() -> Path:
    """The kit's own combined library (every device of sky130_fd_pr, every corner)."""
    lib = pdk_root() / tech()["models"]["lib"]
    if not lib.is_file():
        raise ChimlaError(f"model library missing: {lib}")
    return lib


_LIB_LOCK = threading.Lock()


def model_lib() -> Path:
    """The library every deck loads: the kit's own sections, with models_fet.spice cut to the MOS devices the
    cells are drawn in, and the legacy discrete / rescap includes (RF, SONOS, SRAM, precision resistors) left
    out. Why: ngspice spends ~10 s parsing the full 2 MB models_fet.spice per process, against < 0.1 s for this,
    and CI starts several hundred ngspice processes. Every parameter, global model, BJT, diode, resistor and
    capacitor file is included from the kit as it lies; the MOS subcircuits are the kit's text, verbatim.
    Written once per kit version into the user's cache (outside the repository; the kit is never copied into
    it); tests/test_models.py holds the devices' currents equal to the full library's at every corner used."""
    full = full_model_lib()
    fets = full.parent / "continuous" / "models_fet.spice"
    keep = (tech()["devices"]["nfet"], tech()["devices"]["pfet"])
    stamp = "|".join(f"{f}:{f.stat().st_size}:{f.stat().st_mtime_ns}" for f in (full, fets)) + "|" + ",".join(keep)
    key = hashlib.sha1(stamp.encode()).hexdigest()[:12]
    base = Path(os.environ.get("XDG_CACHE_HOME") or Path.home() / ".cache") / "chimla" / "models"
    lib = base / f"sky130_{key}.lib.spice"
    with _LIB_LOCK:
        if lib.is_file():
            return lib
        try:
            base.mkdir(parents=True, exist_ok=True)
            fet_out = base / f"models_fet_{key}.spice"
            _write(fet_out, _cut_subckts(fets.read_text(), keep))
            _write(lib, _sections(full.read_text(), full.parent, fet_out))
        except OSError as e:
            raise ChimlaError(f"cannot write the reduced model library under {base}: {e.strerror}") from None
    return lib


def _write(path: Path, text: str) -> None:
    tmp = path.with_name(f".{path.name}.{os.getpid()}")
    tmp.write_text(text)
    os.replace(tmp, path)           # two processes writing the same file both leave a whole one


def _cut_subckts(text: str, keep) -> str:
    out, on = [], False
    for line in text.splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            on = line.split()[1] in keep
        if on:
            out.append(line)
            if low.startswith(".ends"):
                on = False
    found = {line.split()[1] for line in out if line.lower().startswith(".subckt")}
    if found != set(keep):
        raise ChimlaError(f"models_fet.spice: subcircuits {sorted(set(keep) - found)} not found")
    return "\n".join(out) + "\n"


def _sections(text: str, where: Path, fets: Path) -> str:
    out = [f"* Chimla: the kit's {where / 'sky130.lib.spice'} with models_fet.spice cut to "
           "nfet_01v8/pfet_01v8 (chimla/pdk.py model_lib)"]
    for line in text.splitlines():
        if line.startswith(".include"):
            inc = line.split()[1].strip('"')
            if inc == "continuous/models_fet.spice":
                line = f'.include "{fets}"'
            elif inc.startswith(("corners/", "rescap/", "sonos")):
                continue
            else:
                line = f'.include "{where / inc}"'
        out.append(line)
    return "\n".join(out) + "\n"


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
