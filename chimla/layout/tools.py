"""Run one EDA tool under a time limit; any failure becomes one ChimlaError naming the step and the cell."""
import shutil
import subprocess
from pathlib import Path

from ..errors import ChimlaError
from ..pdk import pdk_root


def kit_file(rel: str, step: str, cell: str) -> Path:
    try:
        path = pdk_root() / "sky130A" / "libs.tech" / rel
    except ChimlaError as e:
        raise ChimlaError(f"{step} {cell}: {e}") from None
    if not path.is_file():
        raise ChimlaError(f"{step} {cell}: kit file missing: {path}")
    return path


def run(cmd: list, cwd: Path, step: str, cell: str, timeout: float, log: str) -> str:
    if shutil.which(cmd[0]) is None:
        raise ChimlaError(f"{step} {cell}: '{cmd[0]}' is not on PATH")
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ChimlaError(f"{step} {cell}: {cmd[0]} timed out after {timeout:.0f} s") from None
    out = p.stdout + p.stderr
    (Path(cwd) / log).write_text(out)
    if p.returncode != 0:
        tail = [l for l in out.splitlines() if l.strip()][-1:] or ["no output"]
        raise ChimlaError(f"{step} {cell}: {cmd[0]} exited with {p.returncode} ({tail[0].strip()[:160]})")
    return out


def magic(script: str, cwd: Path, step: str, cell: str, timeout: float = 120) -> str:
    rc = kit_file("magic/sky130A.magicrc", step, cell)
    tcl = Path(cwd) / f"{step}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), tcl.name], cwd, step, cell, timeout,
               f"{step}.log")
