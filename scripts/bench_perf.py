#!/usr/bin/env python3
"""Performance benchmark (not a test): how much of the wall time is ngspice analysing, and how much is model
loading and orchestration.

For one rival: the transient benches (the ΔVin sweep that delay, energy and kickback share, plus the VREF-kick
run) at every corner of `--corner all` (45), then a mismatch MC of --runs samples at tt. Every deck is run
with `rusage time` printed before and after each analysis command, so the pure analysis time ngspice reports
is summed exactly (the counter restarts on `mc_source`, hence before/after pairs, not the running total).

    .venv/bin/python scripts/bench_perf.py --topology dynbias --runs 200 --out report/perf.md
"""
import argparse
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from chimla import ROOT, corners, ngspice, spec as specmod
from chimla.benches import delay, harness as H, kickback, offset, sweep
from chimla.errors import ChimlaError

ANALYSIS = re.compile(r"^(\s*)(tran|op|ac|dc|noise|run)\b", re.I)
TIME = re.compile(r"Total analysis time \(seconds\) = (\S+)")
_lock = threading.Lock()
stats = dict(processes=0, analysis_s=0.0, process_wall_s=0.0)


def instrument(deck: str) -> str:
    """Bracket every analysis command of the .control block with `rusage time`."""
    out, in_control = [], False
    for line in deck.splitlines():
        low = line.strip().lower()
        in_control = (in_control or low == ".control") and low != ".endc"
        m = ANALYSIS.match(line) if in_control else None
        out += [f"{m.group(1)}rusage time", line, f"{m.group(1)}rusage time"] if m else [line]
    return "\n".join(out) + "\n"


def counted(real_run):
    def run(deck, name, timeout=1800.0):
        t0 = time.monotonic()
        text, folder = real_run(instrument(deck), name, timeout)
        vals = [float(v) for v in TIME.findall(text)]
        with _lock:
            stats["processes"] += 1
            stats["analysis_s"] += sum(b - a for a, b in zip(vals[::2], vals[1::2]))
            stats["process_wall_s"] += time.monotonic() - t0
        return text, folder
    return run


def phase(name, fn):
    before = dict(stats)
    t0 = time.monotonic()
    fn()
    wall = time.monotonic() - t0
    d = {k: stats[k] - before[k] for k in stats}
    return dict(name=name, wall_s=wall, **d)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--topology", default="dynbias")
    p.add_argument("--runs", type=int, default=200)
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--out", default=None, help="also write the result as markdown here")
    a = p.parse_args(argv)
    try:
        if a.out:
            Path(a.out).parent.mkdir(parents=True, exist_ok=True)
            if not Path(a.out).parent.is_dir():
                raise ChimlaError(f"cannot write {a.out}")
        sp = specmod.load(ROOT / "spec" / "mlsa.yaml")
        conds = corners.parse("all", None, None, sp)
        ngspice.run = counted(ngspice.run)
        done = [0]

        def corner(c):
            delay.measure(a.topology, sp, c)
            kickback.measure(a.topology, sp, c)
            done[0] += 1
            print(f"\r[{done[0]}/{len(conds)}] {c.tag}    ", end="", file=sys.stderr, flush=True)

        def all_corners():
            sweep._cache.clear()
            with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
                list(pool.map(corner, conds))
            print(file=sys.stderr)

        rows = [phase(f"{a.topology}: sweep + VREF kick at {len(conds)} corners", all_corners),
                phase(f"{a.topology}: offset MC {a.runs} runs, tt", lambda: offset.run(
                    a.topology, sp, H.Conditions(), a.runs, a.seed, procs=max(ngspice.workers(), -(-a.runs // 50))))]
    except ChimlaError as e:
        print(f"bench_perf: error: {e}", file=sys.stderr)
        return 2
    lines = [f"CHIMLA_JOBS={ngspice.workers()} (ngspice processes at once), host {__import__('os').cpu_count()} cores",
             "", "| job | wall s | ngspice processes | Σ process wall s | Σ analysis s (ngspice) | wall / Σ analysis "
             "| Σ process wall / Σ analysis |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['name']} | {r['wall_s']:.1f} | {r['processes']} | {r['process_wall_s']:.1f} | "
                     f"{r['analysis_s']:.1f} | {r['wall_s'] / r['analysis_s']:.2f} | "
                     f"{r['process_wall_s'] / r['analysis_s']:.2f} |")
    text = "\n".join(lines)
    print(text)
    if a.out:
        Path(a.out).write_text("# Performance: wall time against ngspice's own analysis time\n\n"
                               f"Written by `{' '.join(['scripts/bench_perf.py'] + (argv or sys.argv[1:]))}` "
                               f"on {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}.\n\n{text}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
