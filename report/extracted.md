# Extracted figures against the specification

Written by `chimla check` (extracted netlists). Corners: tt_27C_1.8V. Offset: kit mismatch (`<corner>_mm`), 10 runs from seed 1, bisection to 0.2 mV. Noise: device-noise sources checked against `.noise`, Gaussian CDF fit (`chimla bench noise`).

## Verdict per row (worst corner)

```
rival      row                                   brief   in force   measured unit    worst corner       verdict
strongarm  input-referred noise                      1 ≤ 1 mV rms      0.302 mV rms  tt_27C_1.8V        PASS
strongarm  offset sigma                             10    ≤ 10 mV       8.75 mV      tt_27C_1.8V        PASS
strongarm  CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns       1.21 ns      tt_27C_1.8V        PASS
strongarm  energy per decision                     200   ≤ 200 fJ        138 fJ      tt_27C_1.8V        PASS
strongarm  kickback on the match line               20    ≤ 20 mV       18.7 mV      tt_27C_1.8V        PASS
strongarm  sense-amplifier area                    120  ≤ 120 µm²        116 µm²     tt_27C_1.8V        PASS
strongarm  match versus one-mismatch margin          3  ≥ 3 sigma       97.2 sigma   tt_27C_1.8V        PASS
doubletail input-referred noise                      1 ≤ 1 mV rms        inf mV rms  tt_27C_1.8V        FAIL
doubletail offset sigma                             10    ≤ 10 mV       9.93 mV      tt_27C_1.8V        PASS
doubletail CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns       1.75 ns      tt_27C_1.8V        FAIL
doubletail energy per decision                     200   ≤ 200 fJ        283 fJ      tt_27C_1.8V        FAIL
doubletail kickback on the match line               20    ≤ 20 mV       12.5 mV      tt_27C_1.8V        PASS
doubletail sense-amplifier area                    120  ≤ 120 µm²        117 µm²     tt_27C_1.8V        PASS
doubletail match versus one-mismatch margin          3  ≥ 3 sigma          0 sigma   tt_27C_1.8V        FAIL
dynbias    input-referred noise                      1 ≤ 1 mV rms        inf mV rms  tt_27C_1.8V        FAIL
dynbias    offset sigma                             10    ≤ 10 mV       8.22 mV      tt_27C_1.8V        PASS
dynbias    CLK-Q delay at 5 mV                     1.5   ≤ 1.5 ns       3.38 ns      tt_27C_1.8V        FAIL
dynbias    energy per decision                     200   ≤ 200 fJ        274 fJ      tt_27C_1.8V        FAIL
dynbias    kickback on the match line               20    ≤ 20 mV       11.5 mV      tt_27C_1.8V        PASS
dynbias    sense-amplifier area                    120  ≤ 120 µm²       98.6 µm²     tt_27C_1.8V        PASS
dynbias    match versus one-mismatch margin          3  ≥ 3 sigma          0 sigma   tt_27C_1.8V        FAIL
```

## Every corner

```
rival      corner               noise    offset     delay    energy  kickback      area    margin  slope ps/dec  σos/μos mV
strongarm  tt_27C_1.8V          0.302      8.75      1.21       138      18.7       116      97.2      -245     7.99/-3.55 (10 runs, seed 1)
doubletail tt_27C_1.8V            inf      9.93      1.75       283      12.5       117         0      -248     9.90/-0.70 (10 runs, seed 1)
dynbias    tt_27C_1.8V            inf      8.22      3.38       274      11.5      98.6         0      -766     8.22/+0.23 (10 runs, seed 1)
```

Overall: at least one row FAILS.
