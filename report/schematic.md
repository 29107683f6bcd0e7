# Schematic figures against the specification

Written by `chimla check` (schematic netlists). Corners: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V. Offset: kit mismatch (`<corner>_mm`), 30 runs from seed 1, bisection to 0.2 mV. Noise: device-noise sources checked against `.noise`, Gaussian CDF fit by binomial likelihood, re-measured with 3x the strobes near the limit (`chimla bench noise`).

## Verdict per row (worst corner)

```
rival      row                                   brief   in force   measured unit    worst corner       verdict
strongarm  input-referred noise                      1 ≤ 1 mV rms      0.529 mV rms  ss_125C_1.62V      PASS
strongarm  offset sigma                             10    ≤ 10 mV       8.37 mV      ss_125C_1.62V      PASS
strongarm  CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns      0.645 ns      ss_125C_1.62V      PASS
strongarm  energy per decision                     200   ≤ 200 fJ       99.5 fJ      ff_-40C_1.98V      PASS
strongarm  kickback on the match line               20    ≤ 20 mV       16.1 mV      ff_-40C_1.98V      PASS
strongarm  sense-amplifier area                    120  ≤ 120 µm²        112 µm²     tt_27C_1.8V        PASS
strongarm  match versus one-mismatch margin          3  ≥ 3 sigma       70.3 sigma   ss_125C_1.62V      PASS
doubletail input-referred noise                      1 ≤ 1 mV rms      0.723 mV rms  ss_125C_1.62V      PASS
doubletail offset sigma                             10    ≤ 10 mV       7.74 mV      ss_125C_1.62V      PASS
doubletail CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns       1.12 ns      ss_125C_1.62V      PASS
doubletail energy per decision                     200   ≤ 200 fJ        173 fJ      ff_-40C_1.98V      PASS
doubletail kickback on the match line               20    ≤ 20 mV       13.8 mV      ff_-40C_1.98V      PASS
doubletail sense-amplifier area                    120  ≤ 120 µm²        119 µm²     tt_27C_1.8V        PASS
doubletail match versus one-mismatch margin          3  ≥ 3 sigma       72.4 sigma   ss_125C_1.62V      PASS
dynbias    input-referred noise                      1 ≤ 1 mV rms      0.673 mV rms  ss_125C_1.62V      PASS
dynbias    offset sigma                             10    ≤ 10 mV       7.22 mV      ff_-40C_1.98V      PASS
dynbias    CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns        1.2 ns      ff_-40C_1.98V      PASS
dynbias    energy per decision                     200   ≤ 200 fJ        103 fJ      ff_-40C_1.98V      PASS
dynbias    kickback on the match line               20    ≤ 20 mV       17.1 mV      ff_-40C_1.98V      PASS
dynbias    sense-amplifier area                    120  ≤ 120 µm²        110 µm²     tt_27C_1.8V        PASS
dynbias    match versus one-mismatch margin          3  ≥ 3 sigma       99.1 sigma   ss_125C_1.62V      PASS
```

## Every corner

```
rival      corner               noise    offset     delay    energy  kickback      area    margin  slope ps/dec  σos/μos mV
strongarm  tt_27C_1.8V          0.493      7.11     0.611      88.5      14.1       112       111      -126     7.05/-0.91 (30 runs, seed 1)
strongarm  ss_125C_1.62V        0.529      8.37     0.645      80.7      11.6       112      70.3      -124     7.95/+2.61 (30 runs, seed 1)
strongarm  ff_-40C_1.98V        0.359      6.84     0.587      99.5      16.1       112       118      -127     6.77/-0.98 (30 runs, seed 1)
doubletail tt_27C_1.8V          0.512      7.08     0.882       139        11       119       110      -164     7.08/+0.01 (30 runs, seed 1)
doubletail ss_125C_1.62V        0.723      7.74      1.12       118      12.7       119      72.4      -235     7.74/+0.25 (30 runs, seed 1)
doubletail ff_-40C_1.98V        0.454       6.7     0.762       173      13.8       119       121      -121     6.58/-1.22 (30 runs, seed 1)
dynbias    tt_27C_1.8V          0.574      5.84      1.11      91.8      14.7       110       134      -272     5.82/-0.40 (30 runs, seed 1)
dynbias    ss_125C_1.62V        0.673      6.37      1.12      83.2      12.5       110      99.1      -176     5.93/+2.34 (30 runs, seed 1)
dynbias    ff_-40C_1.98V        0.375      7.22       1.2       103      17.1       110       138      -236     5.78/-4.33 (30 runs, seed 1)
```

Overall: every row passes.

## Noise over the VCM range

```
noise over VCM 0.7 - 1 V (condition of the noise row, ≤ 1 mV rms; 'inf' = strobes unresolved in the bench window)
strongarm  tt             0.70 V: 0.456 mV (R² 0.998, 0 unresolved)  0.80 V: 0.441 mV (R² 0.992, 0 unresolved)  0.85 V: 0.591 mV (R² 0.989, 0 unresolved)  1.00 V: 0.823 mV (R² 0.983, 0 unresolved)  PASS
doubletail tt             0.70 V: 0.466 mV (R² 0.992, 0 unresolved)  0.80 V: 0.477 mV (R² 0.995, 0 unresolved)  0.85 V: 0.498 mV (R² 0.991, 0 unresolved)  1.00 V: 0.845 mV (R² 0.992, 0 unresolved)  PASS
dynbias    tt             0.70 V: 0.425 mV (R² 0.999, 0 unresolved)  0.80 V: 0.493 mV (R² 0.988, 0 unresolved)  0.85 V: 0.555 mV (R² 0.997, 0 unresolved)  1.00 V: 0.606 mV (R² 0.985, 0 unresolved)  PASS
```
