"""Run one EDA tool under a hang guard; any failure becomes one ChimlaError naming the step and the cell."""
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

from ..errors import ChimlaError
from ..pdk import pdk_root


class Guard(NamedTuple):
    s: float            # seconds before the run is taken for hung
    measured: str       # what a normal run of this job takes, for the message


# Hang guards, not limits: a result never depends on how long a tool took; a guard only stops a tool that hangs.
# Each sits at least 10x (most far more) above the longest run of that job measured on the 8-core build machine
# with other sessions' simulations running beside (load average 5-8): tests/test_layout.py and
# tests/test_tcam_layout.py, CHIMLA_JOBS=2.
GUARDS = {
    "klayout_cell": Guard(600, "KLayout DRC of a rival cell took at most 9 s"),
    "magic_cell": Guard(300, "Magic DRC, extraction or PEX of a rival cell took at most 2.5 s"),
    "netgen_cell": Guard(300, "netgen LVS of a rival cell took at most 0.1 s"),
    "klayout_array": Guard(1800, "KLayout DRC of the 8x8 array took at most 14 s"),
    "magic_array": Guard(1800, "Magic extraction of the 8x8 array took at most 8 s"),
    "magic_array_rc": Guard(1800, "Magic R+C extraction of the 8x8 array took at most 17 s"),
    "netgen_array": Guard(600, "netgen LVS of the 8x8 array took at most 0.4 s"),
}


def kit_file(rel: str, step: str, cell: str) -> Path:
    try:
        path = pdk_root() / "sky130A" / "libs.tech" / rel
    except ChimlaError as e:
        raise ChimlaError(f"{step} {cell}: {e}") from None
    if not path.is_file():
        raise ChimlaError(f"{step} {cell}: kit file missing: {path}")
    return path


def run(cmd: list, cwd: Path, step: str, cell: str, guard: Guard, log: str) -> str:
    if shutil.which(cmd[0]) is None:
        raise ChimlaError(f"{step} {cell}: '{cmd[0]}' is not on PATH")
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=guard.s)
    except subprocess.TimeoutExpired:
        raise ChimlaError(f"{step} {cell}: {cmd[0]} timed out after {guard.s:.0f} s "
                          f"(hang guard: {guard.measured})") from None
    out = p.stdout + p.stderr
    (Path(cwd) / log).write_text(out)
    if p.returncode != 0:
        tail = [l for l in out.splitlines() if l.strip()][-1:] or ["no output"]
        raise ChimlaError(f"{step} {cell}: {cmd[0]} exited with {p.returncode} ({tail[0].strip()[:160]})")
    return out


def magic(script: str, cwd: Path, step: str, cell: str, guard: Guard = GUARDS["magic_cell"]) -> str:
    rc = kit_file("magic/sky130A.magicrc", step, cell)
    tcl = Path(cwd) / f"{step}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), tcl.name], cwd, step, cell, guard,
               f"{step}.log")
