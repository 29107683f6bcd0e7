# Extracted figures against the specification

Measured 2026-12-16 14:09–14:38 UTC with `chimla check --view extracted --corner short --runs 10` (Magic R+C
PEX of each rival's current layout, noise on the PEX devices, kit mismatch `<corner>_mm`, 10 runs from seed 1,
bisection to 0.2 mV). Bench code as of the 14:00 commits: the later change (15:00) only stops the noise bench from
re-running, at a longer period, a cell with no noiseless decision in the spec's cycle; the figures of the cells
that decide are the same. `chimla check --view extracted --report report/extracted.md` regenerates this file.

```
rival      corner               noise    offset     delay    energy  kickback      area    margin  slope ps/dec  σos/μos mV
strongarm  tt_27C_1.8V          0.429      6.49      1.13       138      15.9       112       145      -202     5.34/-3.69 (10 runs, seed 1)
strongarm  ss_125C_1.62V        0.472      6.47      1.09       120      13.5       112      87.6      -221     6.03/-2.32 (10 runs, seed 1)
strongarm  ff_-40C_1.98V        0.339      6.57      1.14       160        17       112       153      -208     5.22/-3.98 (10 runs, seed 1)
doubletail tt_27C_1.8V            inf      9.93      1.75       283      12.5       117         0      -248     9.90/-0.70 (10 runs, seed 1)
doubletail ss_125C_1.62V        0.733        12       1.8       228        14       117      45.8      -529     11.69/+2.71 (10 runs, seed 1)
doubletail ff_-40C_1.98V          inf        10       inf       356      12.4       117         0      -161     8.85/-4.75 (10 runs, seed 1)
dynbias    tt_27C_1.8V          0.485      8.22      3.38       274      11.5      98.6        95      -766     8.22/+0.23 (10 runs, seed 1)
dynbias    ss_125C_1.62V        0.646      10.8      2.13       171      13.5      98.6      56.5      -514     9.97/+4.16 (10 runs, seed 1)
dynbias    ff_-40C_1.98V        0.322      8.81       inf       444      11.2      98.6      -inf     -2820     7.70/-4.28 (10 runs, seed 1)
```

Verdict: the StrongARM (111.9 µm²) meets every row at all three corners after extraction (limits: noise ≤ 1 mV,
offset ≤ 10 mV, delay ≤ 1.5 ns, energy ≤ 200 fJ, kick ≤ 20 mV, area ≤ 120 µm², margin ≥ 3σ; brief's figures
equal). The double tail fails noise (unresolved at tt/ff), offset 12.0 mV (ss), delay (unresolved at ff), energy
356 fJ (ff) and margin; the dynamic-bias double tail fails offset 10.8 mV (ss), delay (unresolved at ff), energy
444 fJ (ff) and margin (ff). Causes and what was tried: docs/doubletail_extracted.md, docs/dynbias_extracted.md.
