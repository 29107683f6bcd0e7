# Schematic figures against the specification

Written by `chimla check` (schematic netlists). Corners: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V. Offset: kit mismatch (`<corner>_mm`), 30 runs from seed 1, bisection to 0.2 mV. Noise: device-noise sources checked against `.noise`, Gaussian CDF fit (`chimla bench noise`).

## Verdict per row (worst corner)

```
rival      row                                   brief   in force   measured unit    worst corner       verdict
strongarm  input-referred noise                      1 ≤ 1 mV rms      0.684 mV rms  ss_125C_1.62V      PASS
strongarm  offset sigma                             10    ≤ 10 mV       9.86 mV      ss_125C_1.62V      PASS
strongarm  CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns      0.811 ns      ss_125C_1.62V      PASS
strongarm  energy per decision                     200   ≤ 200 fJ        144 fJ      ff_-40C_1.98V      PASS
strongarm  kickback on the match line               20    ≤ 20 mV       14.2 mV      ss_125C_1.62V      PASS
strongarm  sense-amplifier area                    120  ≤ 120 µm²        110 µm²     tt_27C_1.8V        PASS
strongarm  match versus one-mismatch margin          3  ≥ 3 sigma       67.5 sigma   ss_125C_1.62V      PASS
doubletail input-referred noise                      1 ≤ 1 mV rms       1.14 mV rms  ss_125C_1.62V      FAIL
doubletail offset sigma                             10    ≤ 10 mV       12.7 mV      ss_125C_1.62V      FAIL
doubletail CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns      0.849 ns      ss_125C_1.62V      PASS
doubletail energy per decision                     200   ≤ 200 fJ        174 fJ      ff_-40C_1.98V      PASS
doubletail kickback on the match line               20    ≤ 20 mV       14.7 mV      ss_125C_1.62V      PASS
doubletail sense-amplifier area                    120  ≤ 120 µm²        117 µm²     tt_27C_1.8V        PASS
doubletail match versus one-mismatch margin          3  ≥ 3 sigma         46 sigma   ss_125C_1.62V      PASS
dynbias    input-referred noise                      1 ≤ 1 mV rms       0.82 mV rms  ss_125C_1.62V      PASS
dynbias    offset sigma                             10    ≤ 10 mV       8.62 mV      ss_125C_1.62V      PASS
dynbias    CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns       1.27 ns      ff_-40C_1.98V      PASS
dynbias    energy per decision                     200   ≤ 200 fJ        179 fJ      ff_-40C_1.98V      PASS
dynbias    kickback on the match line               20    ≤ 20 mV       14.8 mV      ss_125C_1.62V      PASS
dynbias    sense-amplifier area                    120  ≤ 120 µm²       98.6 µm²     tt_27C_1.8V        PASS
dynbias    match versus one-mismatch margin          3  ≥ 3 sigma         87 sigma   ss_125C_1.62V      PASS
```

## Every corner

```
rival      corner               noise    offset     delay    energy  kickback      area    margin  slope ps/dec  σos/μos mV
strongarm  tt_27C_1.8V          0.421      7.72     0.712       122      11.3       110       106      -208     7.41/+2.19 (30 runs, seed 1)
strongarm  ss_125C_1.62V        0.684      9.86     0.811       110      14.2       110      67.5      -143     8.44/+5.10 (30 runs, seed 1)
strongarm  ff_-40C_1.98V        0.367      7.13     0.724       144      8.99       110       116      -133     6.86/-1.93 (30 runs, seed 1)
doubletail tt_27C_1.8V          0.692      9.35     0.617       143        13       117      83.7      -132     9.34/+0.23 (30 runs, seed 1)
doubletail ss_125C_1.62V         1.14      12.7     0.849       124      14.7       117        46      -135     12.35/+2.96 (30 runs, seed 1)
doubletail ff_-40C_1.98V        0.439      8.47     0.602       174      9.87       117       103       -74     7.78/-3.35 (30 runs, seed 1)
dynbias    tt_27C_1.8V          0.412       5.6      1.03       121      11.8      98.6       143      -268     5.47/+1.22 (30 runs, seed 1)
dynbias    ss_125C_1.62V         0.82      8.62      1.17        95      14.8      98.6        87      -152     6.82/+5.27 (30 runs, seed 1)
dynbias    ff_-40C_1.98V        0.315      5.72      1.27       179      9.03      98.6       161      -261     4.96/-2.86 (30 runs, seed 1)
```

Overall: at least one row FAILS.
## Not yet met

- The double tail fails offset and noise at ss/125 °C/1.62 V (above): as sized it does not meet the specification.
- These are schematic figures. After extraction (tt, 27 °C, measured 2026-12-16) the trip point moves to −11.8 /
  −1.9 / −6.5 mV (strongarm / doubletail / dynbias) and the energy rises to 218 / 262 / 292 fJ: no rival yet meets
  the specification after extraction. The compensators are to be re-trimmed against the extracted cells.
- Noise repeats only within its fit error: ngspice 45 does not seed `trnoise`.
