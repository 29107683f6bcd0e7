# Schematic figures against the specification

Written by `chimla check` (schematic netlists). Corners: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V. Offset: kit mismatch (`<corner>_mm`), 30 runs from seed 1, bisection to 0.2 mV. Noise: device-noise sources checked against `.noise`, Gaussian CDF fit by binomial likelihood, re-measured with 3x the strobes near the limit (`chimla bench noise`).

## Verdict per row (worst corner)

```
rival      row                                   brief   in force   measured unit    worst corner       verdict
strongarm  input-referred noise                      1 ≤ 1 mV rms      0.607 mV rms  ss_125C_1.62V      PASS
strongarm  offset sigma                             10    ≤ 10 mV       8.37 mV      ss_125C_1.62V      PASS
strongarm  CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns      0.645 ns      ss_125C_1.62V      PASS
strongarm  energy per decision                     200   ≤ 200 fJ       99.5 fJ      ff_-40C_1.98V      PASS
strongarm  kickback on the match line               20    ≤ 20 mV       16.1 mV      ff_-40C_1.98V      PASS
strongarm  sense-amplifier area                    120  ≤ 120 µm²        112 µm²     tt_27C_1.8V        PASS
strongarm  match versus one-mismatch margin          3  ≥ 3 sigma       70.2 sigma   ss_125C_1.62V      PASS
doubletail input-referred noise                      1 ≤ 1 mV rms      0.661 mV rms  ss_125C_1.62V      PASS
doubletail offset sigma                             10    ≤ 10 mV        8.1 mV      ss_125C_1.62V      PASS
doubletail CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns      0.921 ns      ss_125C_1.62V      PASS
doubletail energy per decision                     200   ≤ 200 fJ        112 fJ      ff_-40C_1.98V      PASS
doubletail kickback on the match line               20    ≤ 20 mV       13.1 mV      ff_-40C_1.98V      PASS
doubletail sense-amplifier area                    120  ≤ 120 µm²        114 µm²     tt_27C_1.8V        PASS
doubletail match versus one-mismatch margin          3  ≥ 3 sigma       84.2 sigma   ss_125C_1.62V      PASS
dynbias    input-referred noise                      1 ≤ 1 mV rms      0.821 mV rms  ss_125C_1.62V      PASS
dynbias    offset sigma                             10    ≤ 10 mV       7.22 mV      ff_-40C_1.98V      PASS
dynbias    CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns        1.2 ns      ff_-40C_1.98V      PASS
dynbias    energy per decision                     200   ≤ 200 fJ        103 fJ      ff_-40C_1.98V      PASS
dynbias    kickback on the match line               20    ≤ 20 mV       17.1 mV      ff_-40C_1.98V      PASS
dynbias    sense-amplifier area                    120  ≤ 120 µm²        110 µm²     tt_27C_1.8V        PASS
dynbias    match versus one-mismatch margin          3  ≥ 3 sigma       98.8 sigma   ss_125C_1.62V      PASS
```

## Every corner

```
rival      corner               noise    offset     delay    energy  kickback      area    margin  slope ps/dec  σos/μos mV
strongarm  tt_27C_1.8V          0.554      7.11     0.611      88.5      14.1       112       111      -126     7.05/-0.91 (30 runs, seed 1)
strongarm  ss_125C_1.62V        0.607      8.37     0.645      80.7      11.6       112      70.2      -124     7.95/+2.61 (30 runs, seed 1)
strongarm  ff_-40C_1.98V         0.37      6.84     0.587      99.5      16.1       112       118      -127     6.77/-0.98 (30 runs, seed 1)
doubletail tt_27C_1.8V          0.531      6.35     0.591      97.1      8.02       114       124      -144     6.26/+1.02 (30 runs, seed 1)
doubletail ss_125C_1.62V        0.661       8.1     0.921      89.6      11.3       114      84.2       -97     6.53/+4.80 (30 runs, seed 1)
doubletail ff_-40C_1.98V        0.358      6.41     0.522       112      13.1       114       130       -80     6.15/-1.83 (30 runs, seed 1)
dynbias    tt_27C_1.8V          0.544      5.84      1.11      91.8      14.7       110       134      -272     5.82/-0.40 (30 runs, seed 1)
dynbias    ss_125C_1.62V        0.821      6.37      1.12      83.2      12.5       110      98.8      -176     5.93/+2.34 (30 runs, seed 1)
dynbias    ff_-40C_1.98V        0.393      7.22       1.2       103      17.1       110       138      -236     5.78/-4.33 (30 runs, seed 1)
```

Overall: every row passes.

## Noise over the VCM range

```
noise over VCM 0.7 - 1 V (condition of the noise row, ≤ 1 mV rms; 'inf' = strobes unresolved in the bench window)
strongarm  tt             0.70 V: 0.377 mV (R² 1, 0 unresolved)  0.80 V: 0.554 mV (R² 0.977, 0 unresolved)  0.85 V: 0.567 mV (R² 0.988, 0 unresolved)  1.00 V: 0.757 mV (R² 0.979, 0 unresolved)  PASS
doubletail tt             0.70 V: 0.34 mV (R² 0.999, 0 unresolved)  0.80 V: 0.531 mV (R² 0.985, 0 unresolved)  0.85 V: 0.65 mV (R² 0.98, 0 unresolved)  1.00 V: 0.655 mV (R² 0.997, 0 unresolved)  PASS
dynbias    tt             0.70 V: 0.369 mV (R² 0.995, 0 unresolved)  0.80 V: 0.544 mV (R² 0.99, 0 unresolved)  0.85 V: 0.456 mV (R² 0.994, 0 unresolved)  1.00 V: 0.557 mV (R² 0.995, 0 unresolved)  PASS
```
