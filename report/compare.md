# Head to head: which MLSA is the smallest that meets the specification

Written by `chimla compare --out report/` (regenerate with that one command). Limits: `spec/mlsa.yaml` only. Corners: schematic: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V; extracted: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V. Offset in the check: 10 runs from seed 1, 30 runs from seed 1; `make mc` records used where larger: extracted doubletail 200 runs seed 1 at tt_27C_1.8V, extracted dynbias 200 runs seed 1 at tt_27C_1.8V, extracted strongarm 200 runs seed 1 at tt_27C_1.8V, schematic doubletail 200 runs seed 1 at tt_27C_1.8V, schematic dynbias 200 runs seed 1 at tt_27C_1.8V, schematic strongarm 200 runs seed 1 at tt_27C_1.8V. This run took 3.4 min (cached results are reused only while their netlist, spec and bench code are unchanged).

## Verdict

```
schematic: dynbias wins (110.2 µm², 1.6 µm² smaller than strongarm)
```

```
extracted: strongarm wins (111.9 µm², 1.8 µm² smaller than doubletail)
  dynbias does not meet: offset sigma 10.1 mV at ff_-40C_1.98V, by 0.0677 mV (1 %); CLK-Q delay at 5 mV inf ns at ff_-40C_1.98V, no valid figure (a wrong or no decision)
```

## Every row, schematic and extracted (tt and worst corner)

```
rival      row                               brief    in force |  sch tt sch worst corner              |  ext tt ext worst corner             
----------------------------------------------------------------------------------------------------------------------------------------------
strongarm  input-referred noise                  1  ≤ 1 mV rms |   0.554     0.607 ss_125C_1.62V  PASS |    0.33     0.519 ss_125C_1.62V  PASS
strongarm  offset sigma                         10     ≤ 10 mV |    6.26      8.37 ss_125C_1.62V  PASS |    7.23      7.23 tt_27C_1.8V    PASS *
strongarm  CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |   0.611     0.645 ss_125C_1.62V  PASS |    1.13      1.14 ff_-40C_1.98V  PASS
strongarm  energy per decision                 200    ≤ 200 fJ |    88.5      99.5 ff_-40C_1.98V  PASS |     138       160 ff_-40C_1.98V  PASS
strongarm  kickback on the match line           20     ≤ 20 mV |    14.1      16.1 ff_-40C_1.98V  PASS |    15.9        17 ff_-40C_1.98V  PASS
strongarm  sense-amplifier area                120   ≤ 120 µm² |     112       112 layout         PASS |     112       112 layout         PASS
strongarm  match versus one-mismatch margin      3   ≥ 3 sigma |     128      70.2 ss_125C_1.62V  PASS |     118      87.6 ss_125C_1.62V  PASS
strongarm  noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —     0.757 VCM 1.00 V     PASS |       —     0.757 VCM 1.00 V     PASS *
doubletail input-referred noise                  1  ≤ 1 mV rms |   0.531     0.661 ss_125C_1.62V  PASS |    0.45     0.566 ss_125C_1.62V  PASS
doubletail offset sigma                         10     ≤ 10 mV |    5.66       8.1 ss_125C_1.62V  PASS |    5.56       7.2 ff_-40C_1.98V  PASS *
doubletail CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |   0.591     0.921 ss_125C_1.62V  PASS |    1.15      1.41 ss_125C_1.62V  PASS
doubletail energy per decision                 200    ≤ 200 fJ |    97.1       112 ff_-40C_1.98V  PASS |     158       189 ff_-40C_1.98V  PASS
doubletail kickback on the match line           20     ≤ 20 mV |    8.02      13.1 ff_-40C_1.98V  PASS |    13.1        18 ff_-40C_1.98V  PASS
doubletail sense-amplifier area                120   ≤ 120 µm² |     114       114 layout         PASS |     114       114 layout         PASS
doubletail match versus one-mismatch margin      3   ≥ 3 sigma |     138      84.2 ss_125C_1.62V  PASS |     142       100 ss_125C_1.62V  PASS
doubletail noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —     0.655 VCM 1.00 V     PASS |       —     0.655 VCM 1.00 V     PASS *
dynbias    input-referred noise                  1  ≤ 1 mV rms |   0.544     0.821 ss_125C_1.62V  PASS |   0.583     0.804 ss_125C_1.62V  PASS
dynbias    offset sigma                         10     ≤ 10 mV |    5.83      7.22 ff_-40C_1.98V  PASS |    6.66      10.1 ff_-40C_1.98V  FAIL *
dynbias    CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |    1.11       1.2 ff_-40C_1.98V  PASS |    3.51       inf ff_-40C_1.98V  FAIL
dynbias    energy per decision                 200    ≤ 200 fJ |    91.8       103 ff_-40C_1.98V  PASS |     147       159 ff_-40C_1.98V  PASS
dynbias    kickback on the match line           20     ≤ 20 mV |    14.7      17.1 ff_-40C_1.98V  PASS |    17.5      19.7 ff_-40C_1.98V  PASS
dynbias    sense-amplifier area                120   ≤ 120 µm² |     110       110 layout         PASS |     110       110 layout         PASS
dynbias    match versus one-mismatch margin      3   ≥ 3 sigma |     136      98.8 ss_125C_1.62V  PASS |     133       102 ss_125C_1.62V  PASS
dynbias    noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —     0.557 VCM 1.00 V     PASS |       —     0.557 VCM 1.00 V     PASS *
```

Notes:

- schematic strongarm offset sigma: MC 200 runs at tt_27C_1.8V
- schematic strongarm noise over VCM 0.7-1 V: schematic, tt
- schematic doubletail offset sigma: MC 200 runs at tt_27C_1.8V
- schematic doubletail noise over VCM 0.7-1 V: schematic, tt
- schematic dynbias offset sigma: MC 200 runs at tt_27C_1.8V
- schematic dynbias noise over VCM 0.7-1 V: schematic, tt
- extracted strongarm offset sigma: MC 200 runs at tt_27C_1.8V
- extracted strongarm noise over VCM 0.7-1 V: schematic, tt
- extracted doubletail offset sigma: MC 200 runs at tt_27C_1.8V
- extracted doubletail noise over VCM 0.7-1 V: schematic, tt
- extracted dynbias offset sigma: MC 200 runs at tt_27C_1.8V
- extracted dynbias noise over VCM 0.7-1 V: schematic, tt

What the VCM row measures: the short-form noise bench (device-noise sources, CDF fit over the strobes) with VREF at each VCM of `vcm_range_v` and the ML swept around it, at tt on the schematic, strobed every 5 ns and read 2.40 ns after CLK. `inf` means more than 5 % of the strobes had not resolved by then: at that common mode the rival is too slow for the window, so it is a speed failure of the noise row's condition, not a noise figure. A low fit R² marks a σ to trust less.

```
noise over VCM 0.7 - 1 V (condition of the noise row, ≤ 1 mV rms; 'inf' = strobes unresolved in the bench window)
strongarm  tt             0.70 V: 0.377 mV (R² 1, 0 unresolved)  0.80 V: 0.554 mV (R² 0.977, 0 unresolved)  0.85 V: 0.567 mV (R² 0.988, 0 unresolved)  1.00 V: 0.757 mV (R² 0.979, 0 unresolved)  PASS
doubletail tt             0.70 V: 0.34 mV (R² 0.999, 0 unresolved)  0.80 V: 0.531 mV (R² 0.985, 0 unresolved)  0.85 V: 0.65 mV (R² 0.98, 0 unresolved)  1.00 V: 0.655 mV (R² 0.997, 0 unresolved)  PASS
dynbias    tt             0.70 V: 0.369 mV (R² 0.995, 0 unresolved)  0.80 V: 0.544 mV (R² 0.99, 0 unresolved)  0.85 V: 0.456 mV (R² 0.994, 0 unresolved)  1.00 V: 0.557 mV (R² 0.995, 0 unresolved)  PASS
```

## Against the lead paper (65 nm)

```
view       figure                                     65 nm paper   SKY130  agrees
schematic  energy ratio double tail / dynamic bias            2.8     1.06  no  (97 / 92 fJ at 5 mV; above 1.5 counts as agreeing: a clear saving, not the paper's factor)
schematic  noise doubletail (mV rms)                          0.4    0.531  no  (within 25 % counts as agreeing)
schematic  delay slope doubletail (ps/decade)                 -75     -144  no  (fit over +0.1..100 mV)
schematic  noise dynbias (mV rms)                            0.45    0.544  yes  (within 25 % counts as agreeing)
schematic  delay slope dynbias (ps/decade)                    -85     -272  no  (fit over +0.1..100 mV)
schematic  noise dynamic bias / double tail                  1.12     1.02  yes  (paper: dynamic bias slightly noisier)
extracted  energy ratio double tail / dynamic bias            2.8     1.07  no  (158 / 147 fJ at 5 mV; above 1.5 counts as agreeing: a clear saving, not the paper's factor)
extracted  delay slope doubletail (ps/decade)                 -75     -225  no  (fit over +0.1..100 mV)
extracted  delay slope dynbias (ps/decade)                    -85     -729  no  (fit over +0.1..100 mV)
```

## Plots

![CDF](cdf.png) ![energy](energy.png)

![delay](delay.png) ![vcm](vcm.png)

![offset](offset_hist.png)

Layouts: ![strongarm](layout_strongarm.png) ![doubletail](layout_doubletail.png) ![dynbias](layout_dynbias.png)

Datasheets: [strongarm](datasheet_strongarm.md), [doubletail](datasheet_doubletail.md), [dynbias](datasheet_dynbias.md)
