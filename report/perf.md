# Performance: wall time against ngspice's own analysis time

Written by `scripts/bench_perf.py --out report/perf.md` on 2026-12-16 20:45 UTC.

CHIMLA_JOBS=2 (ngspice processes at once), host 8 cores

| job | wall s | ngspice processes | Σ process wall s | Σ analysis s (ngspice) | wall / Σ analysis | Σ process wall / Σ analysis |
|---|---|---|---|---|---|---|
| dynbias: sweep + VREF kick at 45 corners | 176.0 | 90 | 342.7 | 102.2 | 1.72 | 3.35 |
| dynbias: offset MC 200 runs, tt | 45.8 | 4 | 91.4 | 75.7 | 0.60 | 1.21 |
