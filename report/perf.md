# Performance: wall time against ngspice's own analysis time

Written by `scripts/bench_perf.py --topology dynbias --runs 200 --out report/perf.md` on 2026-12-16 08:07 UTC.

CHIMLA_JOBS=2 (ngspice processes at once), host 8 cores

| job | wall s | ngspice processes | Σ process wall s | Σ analysis s (ngspice) | wall / Σ analysis | Σ process wall / Σ analysis |
|---|---|---|---|---|---|---|
| dynbias: sweep + VREF kick at 45 corners | 707.3 | 90 | 1402.1 | 685.1 | 1.03 | 2.05 |
| dynbias: offset MC 200 runs, tt | 105.4 | 4 | 205.7 | 169.1 | 0.62 | 1.22 |

How it is measured: every deck is run with `rusage time` printed before and after each analysis command in its
`.control` block; the sum of the differences is the pure analysis time ngspice reports (`Total analysis time`,
which restarts at each `mc_source`, hence the pairs). "Σ process wall" is the time each ngspice process took from
start to exit (model load ~3.5 s, parse, analysis, output). A wall/Σ-analysis ratio near 1/2 would mean two
processes analysing all the time; 1.03 for the sweep means half of each process's life is load and setup (90
short processes of ~15 s each), while the MC (4 processes of 50 runs) keeps setup to ~20 %. The figures depend on
the load of the shared machine (four engineers).
