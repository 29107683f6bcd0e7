# Head to head: which MLSA is the smallest that meets the specification

Written by `chimla compare --out report/` (regenerate with that one command). Limits: `spec/mlsa.yaml` only. Corners: schematic: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V; extracted: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V. Offset in the check: 10 runs from seed 1, 30 runs from seed 1; `make mc` records used where larger: extracted doubletail 200 runs seed 1 at tt_27C_1.8V, extracted dynbias 200 runs seed 1 at tt_27C_1.8V, extracted strongarm 200 runs seed 1 at tt_27C_1.8V, schematic doubletail 200 runs seed 1 at tt_27C_1.8V, schematic dynbias 200 runs seed 1 at tt_27C_1.8V, schematic strongarm 200 runs seed 1 at tt_27C_1.8V. This run took 15.4 min (cached results are reused only while their netlist, spec and bench code are unchanged).

## Verdict

```
schematic: dynbias wins (110.2 µm², 1.6 µm² smaller than strongarm)
```

```
extracted: strongarm wins (111.9 µm², the only rival that meets every row)
  doubletail does not meet: CLK-Q delay at 5 mV 1.85 ns at ss_125C_1.62V, by 0.347 ns (23 %); energy per decision 295 fJ at ff_-40C_1.98V, by 94.5 fJ (47 %)
  dynbias does not meet: offset sigma 10.1 mV at ff_-40C_1.98V, by 0.0677 mV (1 %); CLK-Q delay at 5 mV inf ns at ff_-40C_1.98V, no valid figure (a wrong or no decision)
```

## Every row, schematic and extracted (tt and worst corner)

```
rival      row                               brief    in force |  sch tt sch worst corner              |  ext tt ext worst corner             
----------------------------------------------------------------------------------------------------------------------------------------------
strongarm  input-referred noise                  1  ≤ 1 mV rms |   0.493     0.529 ss_125C_1.62V  PASS |    0.33     0.519 ss_125C_1.62V  PASS
strongarm  offset sigma                         10     ≤ 10 mV |    6.26      8.37 ss_125C_1.62V  PASS |    7.23      7.23 tt_27C_1.8V    PASS *
strongarm  CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |   0.611     0.645 ss_125C_1.62V  PASS |    1.13      1.14 ff_-40C_1.98V  PASS
strongarm  energy per decision                 200    ≤ 200 fJ |    88.5      99.5 ff_-40C_1.98V  PASS |     138       160 ff_-40C_1.98V  PASS
strongarm  kickback on the match line           20     ≤ 20 mV |    14.1      16.1 ff_-40C_1.98V  PASS |    15.9        17 ff_-40C_1.98V  PASS
strongarm  sense-amplifier area                120   ≤ 120 µm² |     112       112 layout         PASS |     112       112 layout         PASS
strongarm  match versus one-mismatch margin      3   ≥ 3 sigma |     128      70.3 ss_125C_1.62V  PASS |     118      87.6 ss_125C_1.62V  PASS
strongarm  noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —     0.823 VCM 1.00 V     PASS |       —     0.823 VCM 1.00 V     PASS *
doubletail input-referred noise                  1  ≤ 1 mV rms |   0.512     0.723 ss_125C_1.62V  PASS |   0.436     0.632 ss_125C_1.62V  PASS
doubletail offset sigma                         10     ≤ 10 mV |    6.47      7.74 ss_125C_1.62V  PASS |    6.39      6.39 tt_27C_1.8V    PASS *
doubletail CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |   0.882      1.12 ss_125C_1.62V  PASS |    1.55      1.85 ss_125C_1.62V  FAIL
doubletail energy per decision                 200    ≤ 200 fJ |     139       173 ff_-40C_1.98V  PASS |     229       295 ff_-40C_1.98V  FAIL
doubletail kickback on the match line           20     ≤ 20 mV |      11      13.8 ff_-40C_1.98V  PASS |    12.6      18.3 ff_-40C_1.98V  PASS
doubletail sense-amplifier area                120   ≤ 120 µm² |     119       119 layout         PASS |     119       119 layout         PASS
doubletail match versus one-mismatch margin      3   ≥ 3 sigma |     121      72.4 ss_125C_1.62V  PASS |     126      97.8 ss_125C_1.62V  PASS
doubletail noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —     0.845 VCM 1.00 V     PASS |       —     0.845 VCM 1.00 V     PASS *
dynbias    input-referred noise                  1  ≤ 1 mV rms |   0.574     0.673 ss_125C_1.62V  PASS |   0.583     0.804 ss_125C_1.62V  PASS
dynbias    offset sigma                         10     ≤ 10 mV |    5.83      7.22 ff_-40C_1.98V  PASS |    6.66      10.1 ff_-40C_1.98V  FAIL *
dynbias    CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |    1.11       1.2 ff_-40C_1.98V  PASS |    3.51       inf ff_-40C_1.98V  FAIL
dynbias    energy per decision                 200    ≤ 200 fJ |    91.8       103 ff_-40C_1.98V  PASS |     147       159 ff_-40C_1.98V  PASS
dynbias    kickback on the match line           20     ≤ 20 mV |    14.7      17.1 ff_-40C_1.98V  PASS |    17.5      19.7 ff_-40C_1.98V  PASS
dynbias    sense-amplifier area                120   ≤ 120 µm² |     110       110 layout         PASS |     110       110 layout         PASS
dynbias    match versus one-mismatch margin      3   ≥ 3 sigma |     136      99.1 ss_125C_1.62V  PASS |     133       102 ss_125C_1.62V  PASS
dynbias    noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —     0.606 VCM 1.00 V     PASS |       —     0.606 VCM 1.00 V     PASS *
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
strongarm  tt             0.70 V: 0.456 mV (R² 0.998, 0 unresolved)  0.80 V: 0.441 mV (R² 0.992, 0 unresolved)  0.85 V: 0.591 mV (R² 0.989, 0 unresolved)  1.00 V: 0.823 mV (R² 0.983, 0 unresolved)  PASS
doubletail tt             0.70 V: 0.466 mV (R² 0.992, 0 unresolved)  0.80 V: 0.477 mV (R² 0.995, 0 unresolved)  0.85 V: 0.498 mV (R² 0.991, 0 unresolved)  1.00 V: 0.845 mV (R² 0.992, 0 unresolved)  PASS
dynbias    tt             0.70 V: 0.425 mV (R² 0.999, 0 unresolved)  0.80 V: 0.493 mV (R² 0.988, 0 unresolved)  0.85 V: 0.555 mV (R² 0.997, 0 unresolved)  1.00 V: 0.606 mV (R² 0.985, 0 unresolved)  PASS
```

## Against the lead paper (65 nm)

```
view       figure                                     65 nm paper   SKY130  agrees
schematic  energy ratio double tail / dynamic bias            2.8     1.51  yes  (139 / 92 fJ at 5 mV; above 1.5 counts as agreeing: a clear saving, not the paper's factor)
schematic  noise doubletail (mV rms)                          0.4    0.512  no  (within 25 % counts as agreeing)
schematic  delay slope doubletail (ps/decade)                 -75     -164  no  (fit over +0.1..100 mV)
schematic  noise dynbias (mV rms)                            0.45    0.574  no  (within 25 % counts as agreeing)
schematic  delay slope dynbias (ps/decade)                    -85     -272  no  (fit over +0.1..100 mV)
schematic  noise dynamic bias / double tail                  1.12     1.12  yes  (paper: dynamic bias slightly noisier)
extracted  energy ratio double tail / dynamic bias            2.8     1.56  yes  (229 / 147 fJ at 5 mV; above 1.5 counts as agreeing: a clear saving, not the paper's factor)
extracted  delay slope doubletail (ps/decade)                 -75     -246  no  (fit over +0.1..100 mV)
extracted  delay slope dynbias (ps/decade)                    -85     -729  no  (fit over +0.1..100 mV)
```

## Plots

![CDF](cdf.png) ![energy](energy.png)

![delay](delay.png) ![vcm](vcm.png)

![offset](offset_hist.png)

Layouts: ![strongarm](layout_strongarm.png) ![doubletail](layout_doubletail.png) ![dynbias](layout_dynbias.png)

Datasheets: [strongarm](datasheet_strongarm.md), [doubletail](datasheet_doubletail.md), [dynbias](datasheet_dynbias.md)
