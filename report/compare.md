# Head to head: which MLSA is the smallest that meets the specification

Written by `chimla compare --out report/` (regenerate with that one command). Limits: `spec/mlsa.yaml` only. Corners: schematic: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V; extracted: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V. Offset in the check: 30 runs from seed 1. This run took 0.0 min (cached results are reused only while their netlist, spec and bench code are unchanged).

## Verdict

```
schematic: no rival meets the specification at every corner
  strongarm does not meet: offset sigma 12.4 mV at ss_125C_1.62V, by 2.36 mV (24 %); CLK-Q delay at 5 mV inf ns at ss_125C_1.62V, no valid figure (a wrong or no decision); kickback on the match line 21.6 mV at ss_125C_1.62V, by 1.65 mV (8 %); noise over VCM 0.7-1 V not measured (no result)
  doubletail does not meet: noise over VCM 0.7-1 V not measured (no result)
  dynbias does not meet: noise over VCM 0.7-1 V not measured (no result)
```

```
extracted: no rival meets the specification at every corner
  strongarm does not meet: input-referred noise not measured (no result); offset sigma not measured (no result); CLK-Q delay at 5 mV not measured (no result); energy per decision not measured (no result); kickback on the match line not measured (no result); match versus one-mismatch margin not measured (no result); noise over VCM 0.7-1 V not measured (no result)
  doubletail does not meet: input-referred noise not measured (no result); offset sigma not measured (no result); CLK-Q delay at 5 mV not measured (no result); energy per decision not measured (no result); kickback on the match line not measured (no result); match versus one-mismatch margin not measured (no result); noise over VCM 0.7-1 V not measured (no result)
  dynbias does not meet: input-referred noise not measured (no result); offset sigma not measured (no result); CLK-Q delay at 5 mV not measured (no result); energy per decision not measured (no result); kickback on the match line not measured (no result); match versus one-mismatch margin not measured (no result); noise over VCM 0.7-1 V not measured (no result)
```

## Every row, schematic and extracted (tt and worst corner)

```
rival      row                               brief    in force |  sch tt sch worst corner              |  ext tt ext worst corner             
----------------------------------------------------------------------------------------------------------------------------------------------
strongarm  input-referred noise                  1  ≤ 1 mV rms |   0.456     0.689 ss_125C_1.62V  PASS |       —         —                n/m  *
strongarm  offset sigma                         10     ≤ 10 mV |    8.14      12.4 ss_125C_1.62V  FAIL |       —         —                n/m  *
strongarm  CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |   0.679       inf ss_125C_1.62V  FAIL |       —         —                n/m  *
strongarm  energy per decision                 200    ≤ 200 fJ |    88.1      97.3 ff_-40C_1.98V  PASS |       —         —                n/m  *
strongarm  kickback on the match line           20     ≤ 20 mV |    21.3      21.6 ss_125C_1.62V  FAIL |       —         —                n/m  *
strongarm  sense-amplifier area                120   ≤ 120 µm² |     116       116 layout         PASS |     116       116 layout         PASS
strongarm  match versus one-mismatch margin      3   ≥ 3 sigma |     110      68.2 ss_125C_1.62V  PASS |       —         —                n/m  *
strongarm  noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —         —                n/m  |       —         —                n/m  *
doubletail input-referred noise                  1  ≤ 1 mV rms |   0.621     0.766 ss_125C_1.62V  PASS |       —         —                n/m  *
doubletail offset sigma                         10     ≤ 10 mV |    7.45      8.51 ss_125C_1.62V  PASS |       —         —                n/m  *
doubletail CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |   0.757      1.01 ss_125C_1.62V  PASS |       —         —                n/m  *
doubletail energy per decision                 200    ≤ 200 fJ |     152       188 ff_-40C_1.98V  PASS |       —         —                n/m  *
doubletail kickback on the match line           20     ≤ 20 mV |    12.4      15.4 ss_125C_1.62V  PASS |       —         —                n/m  *
doubletail sense-amplifier area                120   ≤ 120 µm² |     117       117 layout         PASS |     117       117 layout         PASS
doubletail match versus one-mismatch margin      3   ≥ 3 sigma |     105      69.6 ss_125C_1.62V  PASS |       —         —                n/m  *
doubletail noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —         —                n/m  |       —         —                n/m  *
dynbias    input-referred noise                  1  ≤ 1 mV rms |   0.495     0.824 ss_125C_1.62V  PASS |       —         —                n/m  *
dynbias    offset sigma                         10     ≤ 10 mV |    6.01      9.64 ss_125C_1.62V  PASS |       —         —                n/m  *
dynbias    CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |     0.9      1.22 ss_125C_1.62V  PASS |       —         —                n/m  *
dynbias    energy per decision                 200    ≤ 200 fJ |     116       160 ff_-40C_1.98V  PASS |       —         —                n/m  *
dynbias    kickback on the match line           20     ≤ 20 mV |    13.8      16.8 ss_125C_1.62V  PASS |       —         —                n/m  *
dynbias    sense-amplifier area                120   ≤ 120 µm² |    98.6      98.6 layout         PASS |    98.6      98.6 layout         PASS
dynbias    match versus one-mismatch margin      3   ≥ 3 sigma |     140      82.8 ss_125C_1.62V  PASS |       —         —                n/m  *
dynbias    noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —         —                n/m  |       —         —                n/m  *
```

Notes:

- schematic strongarm noise over VCM 0.7-1 V: not measured
- schematic doubletail noise over VCM 0.7-1 V: not measured
- schematic dynbias noise over VCM 0.7-1 V: not measured
- extracted strongarm input-referred noise: not measured
- extracted strongarm offset sigma: not measured
- extracted strongarm CLK-Q delay at 5 mV: not measured
- extracted strongarm energy per decision: not measured
- extracted strongarm kickback on the match line: not measured
- extracted strongarm match versus one-mismatch margin: not measured
- extracted strongarm noise over VCM 0.7-1 V: not measured
- extracted doubletail input-referred noise: not measured
- extracted doubletail offset sigma: not measured
- extracted doubletail CLK-Q delay at 5 mV: not measured
- extracted doubletail energy per decision: not measured
- extracted doubletail kickback on the match line: not measured
- extracted doubletail match versus one-mismatch margin: not measured
- extracted doubletail noise over VCM 0.7-1 V: not measured
- extracted dynbias input-referred noise: not measured
- extracted dynbias offset sigma: not measured
- extracted dynbias CLK-Q delay at 5 mV: not measured
- extracted dynbias energy per decision: not measured
- extracted dynbias kickback on the match line: not measured
- extracted dynbias match versus one-mismatch margin: not measured
- extracted dynbias noise over VCM 0.7-1 V: not measured
- missing: extracted strongarm tt_27C_1.8V: not measured
- missing: extracted strongarm ss_125C_1.62V: not measured
- missing: extracted strongarm ff_-40C_1.98V: not measured
- missing: extracted doubletail tt_27C_1.8V: not measured
- missing: extracted doubletail ss_125C_1.62V: not measured
- missing: extracted doubletail ff_-40C_1.98V: not measured
- missing: extracted dynbias tt_27C_1.8V: not measured
- missing: extracted dynbias ss_125C_1.62V: not measured
- missing: extracted dynbias ff_-40C_1.98V: not measured

What the VCM row measures: the short-form noise bench (device-noise sources, CDF fit over the strobes) with VREF at each VCM of `vcm_range_v` and the ML swept around it, at tt on the schematic, strobed every (not measured). `inf` means more than 5 % of the strobes had not resolved by then: at that common mode the rival is too slow for the window, so it is a speed failure of the noise row's condition, not a noise figure. A low fit R² marks a σ to trust less.

```
noise over VCM 0.7 - 1 V (condition of the noise row, ≤ 1 mV rms; 'inf' = strobes unresolved in the bench window)
strongarm  not measured: not measured
doubletail not measured: not measured
dynbias    not measured: not measured
```

## Against the lead paper (65 nm)

```
view       figure                                     65 nm paper   SKY130  agrees
schematic  energy ratio double tail / dynamic bias            2.8     1.31  no  (152 / 116 fJ at 5 mV)
schematic  noise doubletail (mV rms)                          0.4    0.621  no  (within 25 % counts as agreeing)
schematic  delay slope doubletail (ps/decade)                 -75     -212  no  (fit over +0.1..100 mV)
schematic  noise dynbias (mV rms)                            0.45    0.495  yes  (within 25 % counts as agreeing)
schematic  delay slope dynbias (ps/decade)                    -85     -202  no  (fit over +0.1..100 mV)
schematic  noise dynamic bias / double tail                  1.12    0.797  no  (paper: dynamic bias slightly noisier)
extracted  energy ratio double tail / dynamic bias            2.8        —  n/m  (nan / nan fJ at 5 mV)
extracted  delay slope doubletail (ps/decade)                 -75        —  n/m  (fit over +0.1..100 mV)
extracted  delay slope dynbias (ps/decade)                    -85        —  n/m  (fit over +0.1..100 mV)
```

## Plots

![CDF](cdf.png) ![energy](energy.png)

![delay](delay.png) ![vcm](vcm.png)

![offset](offset_hist.png)

Layouts: ![strongarm](layout_strongarm.png) ![doubletail](layout_doubletail.png) ![dynbias](layout_dynbias.png)

Datasheets: [strongarm](datasheet_strongarm.md), [doubletail](datasheet_doubletail.md), [dynbias](datasheet_dynbias.md)
