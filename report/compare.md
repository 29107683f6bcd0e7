# Head to head: which MLSA is the smallest that meets the specification

Written by `chimla compare --out report/` (regenerate with that one command). Limits: `spec/mlsa.yaml` only. Corners: schematic: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V; extracted: ff_-40C_1.98V, ss_125C_1.62V, tt_27C_1.8V. Offset in the check: 30 runs from seed 1; `make mc` records used where larger: extracted doubletail 200 runs seed 1 at tt_27C_1.8V, extracted dynbias 200 runs seed 1 at tt_27C_1.8V, extracted strongarm 200 runs seed 1 at tt_27C_1.8V, schematic doubletail 200 runs seed 1 at tt_27C_1.8V, schematic dynbias 200 runs seed 1 at tt_27C_1.8V, schematic strongarm 200 runs seed 1 at tt_27C_1.8V. This run took 0.0 min (cached results are reused only while their netlist, spec and bench code are unchanged).

## Verdict

```
schematic: no rival meets the specification at every corner
  strongarm does not meet: noise over VCM 0.7-1 V inf mV rms at VCM 0.70 V, no valid figure (a wrong or no decision)
  doubletail does not meet: input-referred noise 1.54 mV rms at ss_125C_1.62V, by 0.541 mV rms (54 %); offset sigma 12.7 mV at ss_125C_1.62V, by 2.7 mV (27 %); noise over VCM 0.7-1 V 2.96 mV rms at VCM 1.00 V, by 1.96 mV rms (196 %)
  dynbias does not meet: noise over VCM 0.7-1 V inf mV rms at VCM 0.70 V, no valid figure (a wrong or no decision)
```

```
extracted: no rival meets the specification at every corner
  strongarm does not meet: offset sigma 14.8 mV at ff_-40C_1.98V, by 4.78 mV (48 %); CLK-Q delay at 5 mV inf ns at tt_27C_1.8V, no valid figure (a wrong or no decision); energy per decision 261 fJ at ff_-40C_1.98V, by 60.9 fJ (30 %); noise over VCM 0.7-1 V inf mV rms at VCM 0.70 V, no valid figure (a wrong or no decision)
  doubletail does not meet: input-referred noise 1.54 mV rms at ss_125C_1.62V, by 0.541 mV rms (54 %); offset sigma 15 mV at ss_125C_1.62V, by 5.03 mV (50 %); CLK-Q delay at 5 mV inf ns at ff_-40C_1.98V, no valid figure (a wrong or no decision); energy per decision 326 fJ at ff_-40C_1.98V, by 126 fJ (63 %); noise over VCM 0.7-1 V 2.96 mV rms at VCM 1.00 V, by 1.96 mV rms (196 %)
  dynbias does not meet: offset sigma 12.5 mV at ff_-40C_1.98V, by 2.51 mV (25 %); CLK-Q delay at 5 mV inf ns at tt_27C_1.8V, no valid figure (a wrong or no decision); energy per decision 437 fJ at ff_-40C_1.98V, by 237 fJ (118 %); match versus one-mismatch margin -inf sigma at ff_-40C_1.98V, no valid figure (a wrong or no decision); noise over VCM 0.7-1 V inf mV rms at VCM 0.70 V, no valid figure (a wrong or no decision)
```

## Every row, schematic and extracted (tt and worst corner)

```
rival      row                               brief    in force |  sch tt sch worst corner              |  ext tt ext worst corner             
----------------------------------------------------------------------------------------------------------------------------------------------
strongarm  input-referred noise                  1  ≤ 1 mV rms |   0.547     0.648 ss_125C_1.62V  PASS |   0.547     0.648 ss_125C_1.62V  PASS *
strongarm  offset sigma                         10     ≤ 10 mV |    6.82      9.86 ss_125C_1.62V  PASS |      13      14.8 ff_-40C_1.98V  FAIL *
strongarm  CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |   0.712     0.811 ss_125C_1.62V  PASS |     inf       inf tt_27C_1.8V    FAIL
strongarm  energy per decision                 200    ≤ 200 fJ |     122       144 ff_-40C_1.98V  PASS |     218       261 ff_-40C_1.98V  FAIL
strongarm  kickback on the match line           20     ≤ 20 mV |    11.3      14.2 ss_125C_1.62V  PASS |    11.8      14.6 ss_125C_1.62V  PASS
strongarm  sense-amplifier area                120   ≤ 120 µm² |     110       110 layout         PASS |     110       110 layout         PASS
strongarm  match versus one-mismatch margin      3   ≥ 3 sigma |     115      67.5 ss_125C_1.62V  PASS |     119      65.8 ss_125C_1.62V  PASS
strongarm  noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —       inf VCM 0.70 V     FAIL |       —       inf VCM 0.70 V     FAIL *
doubletail input-referred noise                  1  ≤ 1 mV rms |   0.625      1.54 ss_125C_1.62V  FAIL |   0.625      1.54 ss_125C_1.62V  FAIL *
doubletail offset sigma                         10     ≤ 10 mV |    8.35      12.7 ss_125C_1.62V  FAIL |    8.52        15 ss_125C_1.62V  FAIL *
doubletail CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |   0.617     0.849 ss_125C_1.62V  PASS |    1.15       inf ff_-40C_1.98V  FAIL
doubletail energy per decision                 200    ≤ 200 fJ |     143       174 ff_-40C_1.98V  PASS |     262       326 ff_-40C_1.98V  FAIL
doubletail kickback on the match line           20     ≤ 20 mV |      13      14.7 ss_125C_1.62V  PASS |    13.2      16.5 ss_125C_1.62V  PASS
doubletail sense-amplifier area                120   ≤ 120 µm² |     117       117 layout         PASS |     117       117 layout         PASS
doubletail match versus one-mismatch margin      3   ≥ 3 sigma |    94.4      45.8 ss_125C_1.62V  PASS |    94.6      35.8 ss_125C_1.62V  PASS
doubletail noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —      2.96 VCM 1.00 V     FAIL |       —      2.96 VCM 1.00 V     FAIL *
dynbias    input-referred noise                  1  ≤ 1 mV rms |   0.539     0.635 ss_125C_1.62V  PASS |   0.539     0.635 ss_125C_1.62V  PASS *
dynbias    offset sigma                         10     ≤ 10 mV |    6.95      8.62 ss_125C_1.62V  PASS |     9.2      12.5 ff_-40C_1.98V  FAIL *
dynbias    CLK-Q delay at 5 mV                 1.5    ≤ 1.5 ns |    1.03      1.27 ff_-40C_1.98V  PASS |     inf       inf tt_27C_1.8V    FAIL
dynbias    energy per decision                 200    ≤ 200 fJ |     121       179 ff_-40C_1.98V  PASS |     292       437 ff_-40C_1.98V  FAIL
dynbias    kickback on the match line           20     ≤ 20 mV |    11.8      14.8 ss_125C_1.62V  PASS |    11.3        13 ss_125C_1.62V  PASS
dynbias    sense-amplifier area                120   ≤ 120 µm² |    98.6      98.6 layout         PASS |    98.6      98.6 layout         PASS
dynbias    match versus one-mismatch margin      3   ≥ 3 sigma |     113      87.3 ss_125C_1.62V  PASS |     119      -inf ff_-40C_1.98V  FAIL
dynbias    noise over VCM 0.7-1 V                1  ≤ 1 mV rms |       —       inf VCM 0.70 V     FAIL |       —       inf VCM 0.70 V     FAIL *
```

Notes:

- schematic strongarm offset sigma: MC 200 runs at tt_27C_1.8V
- schematic strongarm noise over VCM 0.7-1 V: schematic, tt
- schematic doubletail offset sigma: MC 200 runs at tt_27C_1.8V
- schematic doubletail noise over VCM 0.7-1 V: schematic, tt
- schematic dynbias offset sigma: MC 200 runs at tt_27C_1.8V
- schematic dynbias noise over VCM 0.7-1 V: schematic, tt
- extracted strongarm input-referred noise: schematic σn (PEX carries no device noise)
- extracted strongarm offset sigma: MC 200 runs at tt_27C_1.8V
- extracted strongarm noise over VCM 0.7-1 V: schematic, tt
- extracted doubletail input-referred noise: schematic σn (PEX carries no device noise)
- extracted doubletail offset sigma: MC 200 runs at tt_27C_1.8V
- extracted doubletail noise over VCM 0.7-1 V: schematic, tt
- extracted dynbias input-referred noise: schematic σn (PEX carries no device noise)
- extracted dynbias offset sigma: MC 200 runs at tt_27C_1.8V
- extracted dynbias noise over VCM 0.7-1 V: schematic, tt

What the VCM row measures: the short-form noise bench (device-noise sources, CDF fit over the strobes) with VREF at each VCM of `vcm_range_v` and the ML swept around it, at tt on the schematic, strobed every 3 ns and read 1.40 ns after CLK. `inf` means more than 5 % of the strobes had not resolved by then: at that common mode the rival is too slow for the window, so it is a speed failure of the noise row's condition, not a noise figure. A low fit R² marks a σ to trust less.

```
noise over VCM 0.7 - 1 V (condition of the noise row, ≤ 1 mV rms; 'inf' = strobes unresolved in the bench window)
strongarm  tt             0.70 V: inf mV (R² —, 252 unresolved)  0.85 V: 0.526 mV (R² 0.997, 0 unresolved)  1.00 V: 0.692 mV (R² 0.996, 0 unresolved)  FAIL
doubletail tt             0.70 V: 0.308 mV (R² 0.997, 1 unresolved)  0.85 V: 1.09 mV (R² 0.948, 0 unresolved)  1.00 V: 2.96 mV (R² 0.663, 0 unresolved)  FAIL
dynbias    tt             0.70 V: inf mV (R² —, 252 unresolved)  0.85 V: 0.612 mV (R² 0.997, 0 unresolved)  1.00 V: 2.63 mV (R² 0.804, 0 unresolved)  FAIL
```

## Against the lead paper (65 nm)

```
view       figure                                     65 nm paper   SKY130  agrees
schematic  energy ratio double tail / dynamic bias            2.8     1.18  no  (143 / 121 fJ at 5 mV)
schematic  noise doubletail (mV rms)                          0.4    0.625  no  (within 25 % counts as agreeing)
schematic  delay slope doubletail (ps/decade)                 -75     -132  no  (fit over +0.1..100 mV)
schematic  noise dynbias (mV rms)                            0.45    0.539  yes  (within 25 % counts as agreeing)
schematic  delay slope dynbias (ps/decade)                    -85     -268  no  (fit over +0.1..100 mV)
schematic  noise dynamic bias / double tail                  1.12    0.862  no  (paper: dynamic bias slightly noisier)
extracted  energy ratio double tail / dynamic bias            2.8    0.898  no  (262 / 292 fJ at 5 mV)
extracted  delay slope doubletail (ps/decade)                 -75     -186  no  (fit over +0.1..100 mV)
extracted  delay slope dynbias (ps/decade)                    -85     -899  no  (fit over +0.1..100 mV)
```

## Plots

![CDF](cdf.png) ![energy](energy.png)

![delay](delay.png) ![vcm](vcm.png)

![offset](offset_hist.png)

Layouts: ![strongarm](layout_strongarm.png) ![doubletail](layout_doubletail.png) ![dynbias](layout_dynbias.png)

Datasheets: [strongarm](datasheet_strongarm.md), [doubletail](datasheet_doubletail.md), [dynbias](datasheet_dynbias.md)
