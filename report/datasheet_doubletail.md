# Datasheet: `chimla_doubletail`

Written by `chimla compare`. Sizes: `sizes/doubletail.yaml`; limits: `spec/mlsa.yaml`.

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | strobe: low = reset (precharge), high = evaluate |
| INP | in | match line (ML), floating on 50 fF while the SA evaluates |
| INN | in | VREF |
| OUTP | out | high when V(INP) > V(INN): match |
| OUTN | out | complement of OUTP |
| VDD | supply | 1.8 V ±10 % |
| VSS | supply | ground |

## Sizes

| device | W µm | L µm | nf |
|---|---|---|---|
| M1 | 2.75 | 0.4 | 1 |
| M10 | 1.0 | 0.3 | 1 |
| M3 | 0.42 | 0.25 | 1 |
| M4 | 0.42 | 0.15 | 1 |
| M6 | 0.6 | 0.15 | 1 |
| MCKN | 0.42 | 0.15 | 1 |
| MCKP | 0.42 | 0.15 | 1 |
| MD | 1.25 | 0.5 | 1 |
| MDP | 1.0 | 0.8 | 1 |
| MKR | 0.42 | 0.6 | 1 |
| MLN | 0.5 | 0.15 | 1 |
| MLP | 0.42 | 0.15 | 1 |
| MT2 | 0.42 | 0.3 | 1 |

## Conditions

VDD 1.8 V ±10 %, strobe 100 MHz, ML 50 fF floating, VREF 0.8 V, VCM range 0.7–1.0 V, ΔVin for delay/energy/kickback 5 mV, 2 fF per output.

## Figures (worst over corners; tt in brackets)

| row | limit (brief) | schematic | extracted |
|---|---|---|---|
| input-referred noise | ≤ 1 mV rms (1) | 0.723 [0.512] ss_125C_1.62V **PASS** | 0.632 [0.436] ss_125C_1.62V **PASS** |
| offset sigma | ≤ 10 mV (10) | 7.74 [6.47] ss_125C_1.62V **PASS** | 6.39 [6.39] tt_27C_1.8V **PASS** |
| CLK-Q delay at 5 mV | ≤ 1.5 ns (1.5) | 1.12 [0.882] ss_125C_1.62V **PASS** | 1.85 [1.55] ss_125C_1.62V **FAIL** |
| energy per decision | ≤ 200 fJ (200) | 173 [139] ff_-40C_1.98V **PASS** | 295 [229] ff_-40C_1.98V **FAIL** |
| kickback on the match line | ≤ 20 mV (20) | 13.8 [11] ff_-40C_1.98V **PASS** | 18.3 [12.6] ff_-40C_1.98V **PASS** |
| sense-amplifier area | ≤ 120 µm² (120) | 119 [119] layout **PASS** | 119 [119] layout **PASS** |
| match versus one-mismatch margin | ≥ 3 sigma (3) | 72.4 [121] ss_125C_1.62V **PASS** | 97.8 [126] ss_125C_1.62V **PASS** |
| noise over VCM 0.7-1 V | ≤ 1 mV rms (1) | 0.845 [—] VCM 1.00 V **PASS** | 0.845 [—] VCM 1.00 V **PASS** |

## Every corner

| view | corner | noise | offset | delay | energy | kickback | margin | ps/dec |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 0.512 | 7.08 | 0.882 | 139 | 11 | 110 | -164 |
| schematic | ss_125C_1.62V | 0.723 | 7.74 | 1.12 | 118 | 12.7 | 72.4 | -235 |
| schematic | ff_-40C_1.98V | 0.454 | 6.7 | 0.762 | 173 | 13.8 | 121 | -121 |
| extracted | tt_27C_1.8V | 0.436 | 5.32 | 1.55 | 229 | 12.6 | 156 | -246 |
| extracted | ss_125C_1.62V | 0.632 | 5.52 | 1.85 | 188 | 9.11 | 97.8 | -344 |
| extracted | ff_-40C_1.98V | 0.25 | 6.14 | 1.46 | 295 | 18.3 | 166 | -198 |

## Area and sign-off

Cell bounding box 119.0 µm² (limit ≤ 120 µm²).

KLayout DRC 0, Magic DRC 0, LVS match: **clean**.

Specification status — schematic: meets every row; extracted: fails delay, energy.

![layout](layout_doubletail.png)
