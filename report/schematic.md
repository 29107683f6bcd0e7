# Schematic figures against the specification

Written by `chimla check` (schematic netlists). Corners: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V. Offset: kit mismatch (`<corner>_mm`), 30 runs from seed 1, bisection to 0.2 mV. Noise: device-noise sources checked against `.noise`, Gaussian CDF fit (`chimla bench noise`).

## Verdict per row (worst corner)

```
rival      row                                   brief   in force   measured unit    worst corner       verdict
strongarm  input-referred noise                      1 ≤ 1 mV rms      0.467 mV rms  ss_125C_1.62V      PASS
strongarm  offset sigma                             10    ≤ 10 mV       8.37 mV      ss_125C_1.62V      PASS
strongarm  CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns      0.645 ns      ss_125C_1.62V      PASS
strongarm  energy per decision                     200   ≤ 200 fJ       99.5 fJ      ff_-40C_1.98V      PASS
strongarm  kickback on the match line               20    ≤ 20 mV       16.1 mV      ff_-40C_1.98V      PASS
strongarm  sense-amplifier area                    120  ≤ 120 µm²        112 µm²     tt_27C_1.8V        PASS
strongarm  match versus one-mismatch margin          3  ≥ 3 sigma       70.3 sigma   ss_125C_1.62V      PASS
doubletail input-referred noise                      1 ≤ 1 mV rms      0.899 mV rms  ss_125C_1.62V      PASS
doubletail offset sigma                             10    ≤ 10 mV       8.51 mV      ss_125C_1.62V      PASS
doubletail CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns       1.01 ns      ss_125C_1.62V      PASS
doubletail energy per decision                     200   ≤ 200 fJ        188 fJ      ff_-40C_1.98V      PASS
doubletail kickback on the match line               20    ≤ 20 mV       15.4 mV      ss_125C_1.62V      PASS
doubletail sense-amplifier area                    120  ≤ 120 µm²        117 µm²     tt_27C_1.8V        PASS
doubletail match versus one-mismatch margin          3  ≥ 3 sigma       69.5 sigma   ss_125C_1.62V      PASS
dynbias    input-referred noise                      1 ≤ 1 mV rms      0.829 mV rms  ss_125C_1.62V      PASS
dynbias    offset sigma                             10    ≤ 10 mV       9.64 mV      ss_125C_1.62V      PASS
dynbias    CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns       1.22 ns      ss_125C_1.62V      PASS
dynbias    energy per decision                     200   ≤ 200 fJ        160 fJ      ff_-40C_1.98V      PASS
dynbias    kickback on the match line               20    ≤ 20 mV       16.8 mV      ss_125C_1.62V      PASS
dynbias    sense-amplifier area                    120  ≤ 120 µm²       98.6 µm²     tt_27C_1.8V        PASS
dynbias    match versus one-mismatch margin          3  ≥ 3 sigma       82.8 sigma   ss_125C_1.62V      PASS
```

## Every corner

```
rival      corner               noise    offset     delay    energy  kickback      area    margin  slope ps/dec  σos/μos mV
strongarm  tt_27C_1.8V          0.317      7.11     0.611      88.5      14.1       112       111      -126     7.05/-0.91 (30 runs, seed 1)
strongarm  ss_125C_1.62V        0.467      8.37     0.645      80.7      11.6       112      70.3      -124     7.95/+2.61 (30 runs, seed 1)
strongarm  ff_-40C_1.98V        0.394      6.84     0.587      99.5      16.1       112       118      -127     6.77/-0.98 (30 runs, seed 1)
doubletail tt_27C_1.8V          0.708      7.45     0.757       152      12.4       117       105      -212     7.43/+0.55 (30 runs, seed 1)
doubletail ss_125C_1.62V        0.899      8.51      1.01       128      15.4       117      69.5      -267     8.19/+2.30 (30 runs, seed 1)
doubletail ff_-40C_1.98V        0.396      7.45     0.717       188      9.26       117       114      -104     7.02/-2.52 (30 runs, seed 1)
dynbias    tt_27C_1.8V          0.435      6.01       0.9       116      13.8      98.6       140      -202     5.59/+2.22 (30 runs, seed 1)
dynbias    ss_125C_1.62V        0.829      9.64      1.22        95      16.8      98.6      82.8      -124     7.17/+6.44 (30 runs, seed 1)
dynbias    ff_-40C_1.98V        0.359      5.35      1.01       160        11      98.6       160      -202     5.00/-1.92 (30 runs, seed 1)
```

Overall: every row passes.
