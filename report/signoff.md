# Sign-off of the three rivals

Written by `chimla layout --topology all --signoff` (`make signoff`).

| rival | KLayout DRC (sky130A_mr, feol+beol+offgrid+floating_met) | Magic DRC | LVS (netgen) | area µm² (limit 120) | verdict |
|---|---|---|---|---|---|
| strongarm | 0 | 0 | match uniquely, no property errors | 116.9 | clean |
| doubletail | 0 | 0 | match uniquely, no property errors | 112.5 | clean |
| dynbias | 0 | 0 | match uniquely, no property errors | 114.9 | clean |

## Every spec row, schematic beside extracted

Short corners tt_27C_1.8V, ss_125C_1.62V, ff_-40C_1.98V; offset from kit mismatch, 30 runs (schematic) and 10 runs (extracted) from seed 1; noise from the device-noise method on each view's own devices. 'worst' is the worst of the three corners, named beside it.

```
rival      row                               brief    in force |  sch tt sch worst corner              |  ext tt ext worst corner             
----------------------------------------------------------------------------------------------------------------------------------------------
strongarm  input-referred noise                  1  ≤ 1 mV rms |   0.466     0.772 ss_125C_1.62V  PASS |    0.45     0.565 ss_125C_1.62V  PASS
strongarm  offset sigma                         10     ≤ 10 mV |    6.41      6.41 tt_27C_1.8V    PASS |    5.63      5.95 ss_125C_1.62V  PASS
strongarm  CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |   0.689     0.712 ss_125C_1.62V  PASS |    1.16      1.22 ss_125C_1.62V  PASS
strongarm  energy per decision                 200    ≤ 200 fJ |     106       119 ff_-40C_1.98V  PASS |     173       199 ff_-40C_1.98V  PASS
strongarm  kickback on the match line           20     ≤ 20 mV |    12.2      15.8 ff_-40C_1.98V  PASS |    16.1        19 ff_-40C_1.98V  PASS
strongarm  sense-amplifier area                120   ≤ 120 µm² |     117       117 layout         PASS |     117       117 layout         PASS
strongarm  match versus one-mismatch margin      3   ≥ 3 sigma |     137      87.6 ss_125C_1.62V  PASS |     141      90.2 ss_125C_1.62V  PASS
doubletail input-referred noise                  1  ≤ 1 mV rms |   0.486     0.738 ss_125C_1.62V  PASS |   0.521     0.734 ss_125C_1.62V  PASS
doubletail offset sigma                         10     ≤ 10 mV |     6.9      7.96 ss_125C_1.62V  PASS |    5.64       5.8 ss_125C_1.62V  PASS
doubletail CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |    0.57     0.752 ss_125C_1.62V  PASS |    1.12      1.46 ss_125C_1.62V  PASS
doubletail energy per decision                 200    ≤ 200 fJ |     135       154 ff_-40C_1.98V  PASS |     246       289 ff_-40C_1.98V  FAIL
doubletail kickback on the match line           20     ≤ 20 mV |    11.2      13.5 ff_-40C_1.98V  PASS |    15.9      18.6 ff_-40C_1.98V  PASS
doubletail sense-amplifier area                120   ≤ 120 µm² |     112       112 layout         PASS |     112       112 layout         PASS
doubletail match versus one-mismatch margin      3   ≥ 3 sigma |     114      69.4 ss_125C_1.62V  PASS |     137      85.5 ss_125C_1.62V  PASS
dynbias    input-referred noise                  1  ≤ 1 mV rms |   0.425     0.536 ss_125C_1.62V  PASS |     inf       inf tt_27C_1.8V    FAIL
dynbias    offset sigma                         10     ≤ 10 mV |    4.47      5.37 ss_125C_1.62V  PASS |    6.78       9.5 ss_125C_1.62V  PASS
dynbias    CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |    1.38      1.48 ff_-40C_1.98V  PASS |     inf       inf tt_27C_1.8V    FAIL
dynbias    energy per decision                 200    ≤ 200 fJ |     122       134 ff_-40C_1.98V  PASS |     202       202 tt_27C_1.8V    FAIL
dynbias    kickback on the match line           20     ≤ 20 mV |    12.2      17.2 ff_-40C_1.98V  PASS |    16.1      21.1 ff_-40C_1.98V  FAIL
dynbias    sense-amplifier area                120   ≤ 120 µm² |     115       115 layout         PASS |     115       115 layout         PASS
dynbias    match versus one-mismatch margin      3   ≥ 3 sigma |     178       124 ss_125C_1.62V  PASS |       0         0 tt_27C_1.8V    FAIL
```
