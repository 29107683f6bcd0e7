"""Batch ngspice: write a deck into a run folder, run it, and fail loudly on simulator errors."""
import itertools
import os
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT
from .errors import ChimlaError
from .pdk import spinit

RUNS = ROOT / "build" / "runs"
FATAL = ("simulation(s) aborted", "Timestep too small", "singular matrix", "could not find",
         "Unknown subckt", "unknown subckt", "Error on line", "no such vector", "out of interval",
         "invalid")


def workers() -> int:
    """ngspice processes to run at once: memory bandwidth, not cores, limits beyond ~4 (toolchain.md)."""
    env = os.environ.get("CHIMLA_JOBS")
    if env:
        return max(1, int(env))
    return max(1, min(4, (os.cpu_count() or 2)))


_serial = itertools.count()
_slots: threading.BoundedSemaphore | None = None
_slots_lock = threading.Lock()


def _slot() -> threading.BoundedSemaphore:
    """CHIMLA_JOBS is a cap on ngspice processes per chimla process, however the benches nest their thread
    pools (a check worker whose margin bench runs two decks, noise points beside rivals): callers may start
    more threads than that, only this many simulate at once."""
    global _slots
    with _slots_lock:
        if _slots is None:
            _slots = threading.BoundedSemaphore(workers())
        return _slots


# A hang guard, not a limit: no figure depends on it. The longest single ngspice run measured is the
# extracted dynamic bias's noise deck at 373 s (4 processes on 8 loaded cores, 2026-12-17); 16x that.
HANG_GUARD_S = 6000.0


def run(deck: str, name: str, timeout: float = HANG_GUARD_S) -> tuple[str, Path]:
    """Run one deck in batch mode in build/runs/<name>-p<pid>-<n>/; return (stdout, folder)."""
    if shutil.which("ngspice") is None:
        raise ChimlaError("ngspice is not on PATH")
    # one folder per run: neither two chimla processes (pid) nor two threads of one process (n, e.g. the
    # schematic and the extracted margin deck of one rival and corner) ever write into the same folder
    folder = RUNS / f"{name}-p{os.getpid()}-{next(_serial)}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.cir").write_text(deck)
    # One thread: ngspice 45 otherwise runs its BSIM4 loads on 2 OpenMP threads that spin-wait at each
    # barrier. Nothing to gain on cells of ~20 devices (same waves, more CPU), and with CHIMLA_JOBS
    # processes on as many cores the spinners starve each other: two sweep decks pinned to 2 cores took
    # > 200 s each against 4 s alone.
    (folder / ".spiceinit").write_text(spinit().read_text() + "\nset num_threads=1\n")
    with _slot():
        t0 = time.monotonic()
        try:
            proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                                  timeout=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"})
        except subprocess.TimeoutExpired:
            raise ChimlaError(f"ngspice timed out after {timeout:.0f} s in {folder} (hang guard: the longest run "
                              f"measured took 373 s)") from None
    out = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(out)
    (folder / "wall_s").write_text(f"{time.monotonic() - t0:.3f}\n")
    bad = [line for line in out.splitlines() if any(f in line for f in FATAL)]
    if proc.returncode != 0 or bad:
        why = bad[0].strip() if bad else f"exit code {proc.returncode}"
        raise ChimlaError(f"ngspice failed in {folder}: {why}")
    return out, folder


def run_many(jobs: list[tuple[str, str]], progress=None) -> list[tuple[str, Path]]:
    """Run (deck, name) pairs in parallel processes; results in input order."""
    results = [None] * len(jobs)
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futs = {pool.submit(run, deck, name): i for i, (deck, name) in enumerate(jobs)}
        done = 0
        for fut in futs:
            results[futs[fut]] = fut.result()
            done += 1
            if progress:
                progress(done, len(jobs))
    return results
