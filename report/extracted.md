# Extracted figures against the specification

Written by `chimla check` (extracted netlists). Corners: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V. Offset: kit mismatch (`<corner>_mm`), 10 runs from seed 1, bisection to 0.2 mV. Noise: device-noise sources checked against `.noise`, Gaussian CDF fit by binomial likelihood, re-measured with 3x the strobes near the limit (`chimla bench noise`).

## Verdict per row (worst corner)

```
rival      row                                   brief   in force   measured unit    worst corner       verdict
strongarm  input-referred noise                      1 ≤ 1 mV rms      0.519 mV rms  ss_125C_1.62V      PASS
strongarm  offset sigma                             10    ≤ 10 mV       6.57 mV      ff_-40C_1.98V      PASS
strongarm  CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns       1.14 ns      ff_-40C_1.98V      PASS
strongarm  energy per decision                     200   ≤ 200 fJ        160 fJ      ff_-40C_1.98V      PASS
strongarm  kickback on the match line               20    ≤ 20 mV         17 mV      ff_-40C_1.98V      PASS
strongarm  sense-amplifier area                    120  ≤ 120 µm²        112 µm²     tt_27C_1.8V        PASS
strongarm  match versus one-mismatch margin          3  ≥ 3 sigma       87.6 sigma   ss_125C_1.62V      PASS
doubletail input-referred noise                      1 ≤ 1 mV rms      0.566 mV rms  ss_125C_1.62V      PASS
doubletail offset sigma                             10    ≤ 10 mV        7.2 mV      ff_-40C_1.98V      PASS
doubletail CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns       1.41 ns      ss_125C_1.62V      PASS
doubletail energy per decision                     200   ≤ 200 fJ        189 fJ      ff_-40C_1.98V      PASS
doubletail kickback on the match line               20    ≤ 20 mV         18 mV      ff_-40C_1.98V      PASS
doubletail sense-amplifier area                    120  ≤ 120 µm²        114 µm²     tt_27C_1.8V        PASS
doubletail match versus one-mismatch margin          3  ≥ 3 sigma        100 sigma   ss_125C_1.62V      PASS
dynbias    input-referred noise                      1 ≤ 1 mV rms      0.804 mV rms  ss_125C_1.62V      PASS
dynbias    offset sigma                             10    ≤ 10 mV       10.1 mV      ff_-40C_1.98V      FAIL
dynbias    CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns        inf ns      ff_-40C_1.98V      FAIL
dynbias    energy per decision                     200   ≤ 200 fJ        159 fJ      ff_-40C_1.98V      PASS
dynbias    kickback on the match line               20    ≤ 20 mV       19.7 mV      ff_-40C_1.98V      PASS
dynbias    sense-amplifier area                    120  ≤ 120 µm²        110 µm²     tt_27C_1.8V        PASS
dynbias    match versus one-mismatch margin          3  ≥ 3 sigma        102 sigma   ss_125C_1.62V      PASS
```

## Every corner

```
rival      corner               noise    offset     delay    energy  kickback      area    margin  slope ps/dec  σos/μos mV
strongarm  tt_27C_1.8V           0.33      6.49      1.13       138      15.9       112       146      -202     5.34/-3.69 (10 runs, seed 1)
strongarm  ss_125C_1.62V        0.519      6.47      1.09       120      13.5       112      87.6      -221     6.03/-2.32 (10 runs, seed 1)
strongarm  ff_-40C_1.98V        0.318      6.57      1.14       160        17       112       153      -208     5.22/-3.98 (10 runs, seed 1)
doubletail tt_27C_1.8V           0.45      5.61      1.15       158      13.1       114       152      -225     5.07/-2.40 (10 runs, seed 1)
doubletail ss_125C_1.62V        0.566      5.13      1.41       138      9.58       114       100      -304     5.11/-0.45 (10 runs, seed 1)
doubletail ff_-40C_1.98V         0.41       7.2      1.06       189        18       114       156      -154     5.12/-5.06 (10 runs, seed 1)
dynbias    tt_27C_1.8V          0.583         7      3.51       147      17.5       110       144      -729     5.39/-4.47 (10 runs, seed 1)
dynbias    ss_125C_1.62V        0.804      5.67      2.36       129      15.7       110       102      -541     5.45/-1.58 (10 runs, seed 1)
dynbias    ff_-40C_1.98V        0.395      10.1       inf       159      19.7       110       148      -809     5.37/-8.52 (10 runs, seed 1)
```

Overall: at least one row FAILS.
