# Sign-off of the three rivals

Written by `chimla layout --topology all --signoff` (`make signoff`).

| rival | KLayout DRC (sky130A_mr, feol+beol+offgrid+floating_met) | Magic DRC | LVS (netgen) | area µm² (limit 120) | verdict |
|---|---|---|---|---|---|
| strongarm | 0 | 0 | match uniquely, no property errors | 111.9 | clean |
| doubletail | 0 | 0 | match uniquely, no property errors | 113.7 | clean |
| dynbias | 0 | 0 | match uniquely, no property errors | 110.2 | clean |

## Every spec row, schematic beside extracted

Short corners tt_27C_1.8V, ss_125C_1.62V, ff_-40C_1.98V; offset from kit mismatch, 30 runs (schematic) and 10 runs (extracted) from seed 1; noise from the device-noise method on each view's own devices. 'worst' is the worst of the three corners, named beside it.

```
rival      row                               brief    in force |  sch tt sch worst corner              |  ext tt ext worst corner             
----------------------------------------------------------------------------------------------------------------------------------------------
strongarm  input-referred noise                  1  ≤ 1 mV rms |   0.554     0.607 ss_125C_1.62V  PASS |    0.33     0.519 ss_125C_1.62V  PASS
strongarm  offset sigma                         10     ≤ 10 mV |    7.11      8.37 ss_125C_1.62V  PASS |    6.49      6.57 ff_-40C_1.98V  PASS
strongarm  CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |   0.611     0.645 ss_125C_1.62V  PASS |    1.13      1.14 ff_-40C_1.98V  PASS
strongarm  energy per decision                 200    ≤ 200 fJ |    88.5      99.5 ff_-40C_1.98V  PASS |     138       160 ff_-40C_1.98V  PASS
strongarm  kickback on the match line           20     ≤ 20 mV |    14.1      16.1 ff_-40C_1.98V  PASS |    15.9        17 ff_-40C_1.98V  PASS
strongarm  sense-amplifier area                120   ≤ 120 µm² |     112       112 layout         PASS |     112       112 layout         PASS
strongarm  match versus one-mismatch margin      3   ≥ 3 sigma |     111      70.2 ss_125C_1.62V  PASS |     146      87.6 ss_125C_1.62V  PASS
doubletail input-referred noise                  1  ≤ 1 mV rms |   0.531     0.661 ss_125C_1.62V  PASS |    0.45     0.566 ss_125C_1.62V  PASS
doubletail offset sigma                         10     ≤ 10 mV |    6.35       8.1 ss_125C_1.62V  PASS |    5.61       7.2 ff_-40C_1.98V  PASS
doubletail CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |   0.591     0.921 ss_125C_1.62V  PASS |    1.15      1.41 ss_125C_1.62V  PASS
doubletail energy per decision                 200    ≤ 200 fJ |    97.1       112 ff_-40C_1.98V  PASS |     158       189 ff_-40C_1.98V  PASS
doubletail kickback on the match line           20     ≤ 20 mV |    8.02      13.1 ff_-40C_1.98V  PASS |    13.1        18 ff_-40C_1.98V  PASS
doubletail sense-amplifier area                120   ≤ 120 µm² |     114       114 layout         PASS |     114       114 layout         PASS
doubletail match versus one-mismatch margin      3   ≥ 3 sigma |     124      84.2 ss_125C_1.62V  PASS |     152       100 ss_125C_1.62V  PASS
dynbias    input-referred noise                  1  ≤ 1 mV rms |   0.544     0.821 ss_125C_1.62V  PASS |   0.583     0.804 ss_125C_1.62V  PASS
dynbias    offset sigma                         10     ≤ 10 mV |    5.84      7.22 ff_-40C_1.98V  PASS |       7      10.1 ff_-40C_1.98V  FAIL
dynbias    CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |    1.11       1.2 ff_-40C_1.98V  PASS |    3.51       inf ff_-40C_1.98V  FAIL
dynbias    energy per decision                 200    ≤ 200 fJ |    91.8       103 ff_-40C_1.98V  PASS |     147       159 ff_-40C_1.98V  PASS
dynbias    kickback on the match line           20     ≤ 20 mV |    14.7      17.1 ff_-40C_1.98V  PASS |    17.5      19.7 ff_-40C_1.98V  PASS
dynbias    sense-amplifier area                120   ≤ 120 µm² |     110       110 layout         PASS |     110       110 layout         PASS
dynbias    match versus one-mismatch margin      3   ≥ 3 sigma |     134      98.8 ss_125C_1.62V  PASS |     144       102 ss_125C_1.62V  PASS
```
