# Head to head: which MLSA is the smallest that meets the specification

Written by `chimla compare --out report/` (regenerate with that one command). Limits: `spec/mlsa.yaml` only. Corners: schematic: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V; extracted: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V. Offset in the check: 10 runs from seed 1, 30 runs from seed 1. This run took 2.0 min (cached results are reused only while their netlist, spec and bench code are unchanged).

## Verdict

```
schematic: doubletail wins (112.5 µm², 4.4 µm² smaller than strongarm)
  dynbias does not meet: noise over VCM 0.7-1 V inf mV rms at VCM 0.70 V, no valid figure (a wrong or no decision)
```

```
extracted: strongarm wins (116.9 µm², the only rival that meets every row)
  doubletail does not meet: energy per decision 289 fJ at ff_-40C_1.98V, by 89.2 fJ (45 %)
  dynbias does not meet: input-referred noise inf mV rms at tt_27C_1.8V, no valid figure (a wrong or no decision); CLK-Q delay at 5 mV inf ns at tt_27C_1.8V, no valid figure (a wrong or no decision); energy per decision 202 fJ at tt_27C_1.8V, by 1.61 fJ (1 %); kickback on the match line 21.1 mV at ff_-40C_1.98V, by 1.06 mV (5 %); match versus one-mismatch margin 0 sigma at tt_27C_1.8V, by 3 sigma (100 %); noise over VCM 0.7-1 V inf mV rms at VCM 0.70 V, no valid figure (a wrong or no decision)
```

## Every row, schematic and extracted (tt and worst corner)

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
strongarm  noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —     0.797 VCM 1.00 V     PASS |       —     0.725 VCM 1.00 V     PASS *
doubletail input-referred noise                  1  ≤ 1 mV rms |   0.486     0.738 ss_125C_1.62V  PASS |   0.521     0.734 ss_125C_1.62V  PASS
doubletail offset sigma                         10     ≤ 10 mV |     6.9      7.96 ss_125C_1.62V  PASS |    5.64       5.8 ss_125C_1.62V  PASS
doubletail CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |    0.57     0.752 ss_125C_1.62V  PASS |    1.12      1.46 ss_125C_1.62V  PASS
doubletail energy per decision                 200    ≤ 200 fJ |     135       154 ff_-40C_1.98V  PASS |     246       289 ff_-40C_1.98V  FAIL
doubletail kickback on the match line           20     ≤ 20 mV |    11.2      13.5 ff_-40C_1.98V  PASS |    15.9      18.6 ff_-40C_1.98V  PASS
doubletail sense-amplifier area                120   ≤ 120 µm² |     112       112 layout         PASS |     112       112 layout         PASS
doubletail match versus one-mismatch margin      3   ≥ 3 sigma |     114      69.4 ss_125C_1.62V  PASS |     137      85.5 ss_125C_1.62V  PASS
doubletail noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —     0.988 VCM 1.00 V     PASS |       —     0.659 VCM 1.00 V     PASS *
dynbias    input-referred noise                  1  ≤ 1 mV rms |   0.425     0.536 ss_125C_1.62V  PASS |     inf       inf tt_27C_1.8V    FAIL
dynbias    offset sigma                         10     ≤ 10 mV |    4.47      5.37 ss_125C_1.62V  PASS |    6.78       9.5 ss_125C_1.62V  PASS
dynbias    CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |    1.38      1.48 ff_-40C_1.98V  PASS |     inf       inf tt_27C_1.8V    FAIL
dynbias    energy per decision                 200    ≤ 200 fJ |     122       134 ff_-40C_1.98V  PASS |     202       202 tt_27C_1.8V    FAIL
dynbias    kickback on the match line           20     ≤ 20 mV |    12.2      17.2 ff_-40C_1.98V  PASS |    16.1      21.1 ff_-40C_1.98V  FAIL
dynbias    sense-amplifier area                120   ≤ 120 µm² |     115       115 layout         PASS |     115       115 layout         PASS
dynbias    match versus one-mismatch margin      3   ≥ 3 sigma |     178       124 ss_125C_1.62V  PASS |       0         0 tt_27C_1.8V    FAIL
dynbias    noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —       inf VCM 0.70 V     FAIL |       —       inf VCM 0.70 V     FAIL *
```

## Periodic operation: the first strobe after idle beside the steady state

Every transient bench strobes the cell at the spec's 100 MHz with the ML precharged and floated each cycle; each figure above is the worse of the first strobe after idle and the steady state (warm-up strobes counted until every cell node's pre-strobe voltage repeats within 2 mV). noise-gap: how far the noise bench's own periodic regime starts a strobe from the spec cycle's (the largest pre-strobe difference on the cell's nodes).

schematic:

```
rival      corner               offset 1st/ss      delay 1st/ss     energy 1st/ss   kickback 1st/ss     margin 1st/ss  strobes settle-mV  pre-strobe TAIL 1st/ss V  noise-gap mV
strongarm  tt_27C_1.8V          6.41/6.41        0.689/0.689         106/106          12.2/12.2          137/137             3     0.000       1.800/1.800              0.0
strongarm  ss_125C_1.62V        6.33/6.33        0.712/0.712        93.6/93.6         11.2/11.2         87.6/88.8            3     0.000       1.620/1.620              0.0
strongarm  ff_-40C_1.98V         5.6/5.6         0.628/0.628         119/119          15.8/15.8          143/143             3     0.000       1.980/1.980              0.0
doubletail tt_27C_1.8V           6.9/6.9          0.57/0.57          135/135          11.2/11.2          114/114             3     0.000       1.800/1.800              0.0
doubletail ss_125C_1.62V        7.96/7.96        0.752/0.752         119/119          9.73/9.73         69.4/70.4            3     0.000       1.620/1.620              0.0
doubletail ff_-40C_1.98V        6.61/6.61        0.456/0.456         154/154          13.5/13.5          122/122             3     0.000       1.980/1.980              0.0
dynbias    tt_27C_1.8V          4.47/4.47         1.38/1.38          122/121          12.2/12.2          178/178             3     1.430       1.800/1.800            305.0
dynbias    ss_125C_1.62V        5.37/5.32         1.26/1.26          109/109          7.28/7.28          124/126             3     0.022       1.620/1.620            230.0
dynbias    ff_-40C_1.98V        4.32/4.35         1.48/1.47          134/133          17.2/17.2          184/184             3     0.283       1.980/1.980            315.7
```

extracted:

```
rival      corner               offset 1st/ss      delay 1st/ss     energy 1st/ss   kickback 1st/ss     margin 1st/ss  strobes settle-mV  pre-strobe TAIL 1st/ss V  noise-gap mV
strongarm  tt_27C_1.8V          5.63/5.63         1.16/1.16          173/173          16.1/16.1          141/141             3     0.000       1.800/1.800              0.0
strongarm  ss_125C_1.62V        5.95/5.95         1.22/1.22          148/148          13.4/13.4         90.2/91.6            3     0.000       1.620/1.620              0.4
strongarm  ff_-40C_1.98V        5.83/5.83         1.09/1.09          199/199            19/19            142/142             3     0.000       1.980/1.980              0.0
doubletail tt_27C_1.8V          5.64/5.64         1.12/1.12          246/246          15.9/15.9          137/137             3     0.000       1.800/1.800              1.4
doubletail ss_125C_1.62V         5.8/5.8          1.46/1.46          209/209          13.1/13.1         85.5/86.9            3     0.000       1.620/1.620              0.4
doubletail ff_-40C_1.98V        5.77/5.77         0.91/0.91          289/289          18.6/18.6          140/140             3     0.000       1.980/1.980              0.1
dynbias    tt_27C_1.8V          6.69/6.78          inf/inf           202/200          16.1/16              0/0               5     0.056       1.800/1.800            295.4
dynbias    ss_125C_1.62V        9.37/9.5           inf/inf           188/188          11.3/11.3         90.1/91.4            5     0.030       1.620/1.620            214.3
dynbias    ff_-40C_1.98V        6.82/6.9           inf/inf           198/196          21.1/21              0/0               5     0.009       1.980/1.980            176.4
```


Notes:

- schematic strongarm noise over VCM 0.7-1 V: schematic, tt
- schematic doubletail noise over VCM 0.7-1 V: schematic, tt
- schematic dynbias noise over VCM 0.7-1 V: schematic, tt
- extracted strongarm noise over VCM 0.7-1 V: extracted, tt
- extracted doubletail noise over VCM 0.7-1 V: extracted, tt
- extracted dynbias noise over VCM 0.7-1 V: extracted, tt

What the VCM row measures: the short-form noise bench (device-noise sources, CDF fit over the strobes) with VREF at each VCM of `vcm_range_v` and the ML swept around it, at tt in both views, strobed every 5.5 ns and read 2.65 ns after CLK. `inf` means more than 5 % of the strobes had not resolved by then: at that common mode the rival is too slow for the window, so it is a speed failure of the noise row's condition, not a noise figure. A low fit R² marks a σ to trust less.

```
noise over VCM 0.7 - 1 V, schematic (condition of the noise row, ≤ 1 mV rms; 'inf' = strobes unresolved in the bench window)
strongarm  tt             0.70 V: 0.377 mV (R² 0.982, 0 unresolved)  0.80 V: 0.466 mV (R² 0.992, 0 unresolved)  1.00 V: 0.797 mV (R² 0.987, 0 unresolved)  PASS
doubletail tt             0.70 V: 0.352 mV (R² 0.995, 0 unresolved)  0.80 V: 0.486 mV (R² 0.991, 0 unresolved)  1.00 V: 0.988 mV (R² 0.996, 0 unresolved)  PASS
dynbias    tt             0.70 V: inf mV (R² —, 252 unresolved)  0.80 V: 0.425 mV (R² 0.999, 0 unresolved)  1.00 V: 0.627 mV (R² 0.977, 0 unresolved)  FAIL

noise over VCM 0.7 - 1 V, extracted (condition of the noise row, ≤ 1 mV rms; 'inf' = strobes unresolved in the bench window)
strongarm  tt             0.70 V: 0.358 mV (R² 0.998, 0 unresolved)  0.80 V: 0.45 mV (R² 0.999, 4 unresolved)  1.00 V: 0.725 mV (R² 0.998, 0 unresolved)  PASS
doubletail tt             0.70 V: 0.321 mV (R² 1, 0 unresolved)  0.80 V: 0.521 mV (R² 0.998, 9 unresolved)  1.00 V: 0.659 mV (R² 0.996, 1 unresolved)  PASS
dynbias    tt             0.70 V: inf mV (R² —, 252 unresolved)  0.80 V: inf mV (R² —, 28 unresolved)  1.00 V: 0.619 mV (R² 0.976, 3 unresolved)  FAIL
```

## Against the lead paper (65 nm)

```
view       figure                                     65 nm paper   SKY130  agrees
schematic  energy ratio double tail / dynamic bias            2.8      1.1  no  (135 / 122 fJ at 5 mV; above 1.5 counts as agreeing: a clear saving, not the paper's factor)
schematic  noise doubletail (mV rms)                          0.4    0.486  yes  (within 25 % counts as agreeing)
schematic  delay slope doubletail (ps/decade)                 -75     -118  no  (fit over +0.1..100 mV)
schematic  noise dynbias (mV rms)                            0.45    0.425  yes  (within 25 % counts as agreeing)
schematic  delay slope dynbias (ps/decade)                    -85     -364  no  (fit over +0.1..100 mV)
schematic  noise dynamic bias / double tail                  1.12    0.874  no  (paper: dynamic bias slightly noisier)
extracted  energy ratio double tail / dynamic bias            2.8     1.22  no  (246 / 202 fJ at 5 mV; above 1.5 counts as agreeing: a clear saving, not the paper's factor)
extracted  delay slope doubletail (ps/decade)                 -75     -217  no  (fit over +0.1..100 mV)
extracted  delay slope dynbias (ps/decade)                    -85     -991  no  (fit over +0.1..100 mV)
```

## Plots

![CDF](cdf.png) ![energy](energy.png)

![delay](delay.png) ![vcm](vcm.png)

![offset](offset_hist.png)

Layouts: ![strongarm](layout_strongarm.png) ![doubletail](layout_doubletail.png) ![dynbias](layout_dynbias.png)

Datasheets: [strongarm](datasheet_strongarm.md), [doubletail](datasheet_doubletail.md), [dynbias](datasheet_dynbias.md)
