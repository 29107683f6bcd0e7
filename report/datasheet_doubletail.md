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
| M10 | 0.42 | 0.2 | 1 |
| M3 | 0.7 | 0.2 | 1 |
| M4 | 0.42 | 0.15 | 1 |
| M6 | 1.0 | 0.15 | 1 |
| MD | 1.5 | 0.5 | 1 |
| MDP | 1.0 | 0.8 | 1 |
| MKR | 0.42 | 0.6 | 1 |
| MLN | 0.5 | 0.15 | 1 |
| MLP | 0.42 | 0.15 | 1 |

## Conditions

VDD 1.8 V ±10 %, strobe 100 MHz, ML 50 fF floating, VREF 0.8 V, VCM range 0.7–1.0 V, ΔVin for delay/energy/kickback 5 mV, 2 fF per output.

## Figures (worst over corners; tt in brackets)

| row | limit (brief) | schematic | extracted |
|---|---|---|---|
| input-referred noise | ≤ 1 mV rms (1) | 0.661 [0.531] ss_125C_1.62V **PASS** | 0.566 [0.45] ss_125C_1.62V **PASS** |
| offset sigma | ≤ 10 mV (10) | 8.1 [5.66] ss_125C_1.62V **PASS** | 7.2 [5.56] ff_-40C_1.98V **PASS** |
| CLK-Q delay at 5 mV | ≤ 1.5 ns (1.5) | 0.921 [0.591] ss_125C_1.62V **PASS** | 1.41 [1.15] ss_125C_1.62V **PASS** |
| energy per decision | ≤ 200 fJ (200) | 112 [97.1] ff_-40C_1.98V **PASS** | 189 [158] ff_-40C_1.98V **PASS** |
| kickback on the match line | ≤ 20 mV (20) | 13.1 [8.02] ff_-40C_1.98V **PASS** | 18 [13.1] ff_-40C_1.98V **PASS** |
| sense-amplifier area | ≤ 120 µm² (120) | 114 [114] layout **PASS** | 114 [114] layout **PASS** |
| match versus one-mismatch margin | ≥ 3 sigma (3) | 84.2 [138] ss_125C_1.62V **PASS** | 100 [142] ss_125C_1.62V **PASS** |
| noise over VCM 0.7-1 V | ≤ 1 mV rms (1) | 0.655 [—] VCM 1.00 V **PASS** | 0.655 [—] VCM 1.00 V **PASS** |

## Every corner

| view | corner | noise | offset | delay | energy | kickback | margin | ps/dec |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 0.531 | 6.35 | 0.591 | 97.1 | 8.02 | 124 | -144 |
| schematic | ss_125C_1.62V | 0.661 | 8.1 | 0.921 | 89.6 | 11.3 | 84.2 | -97.2 |
| schematic | ff_-40C_1.98V | 0.358 | 6.41 | 0.522 | 112 | 13.1 | 130 | -80.2 |
| extracted | tt_27C_1.8V | 0.45 | 5.61 | 1.15 | 158 | 13.1 | 152 | -225 |
| extracted | ss_125C_1.62V | 0.566 | 5.13 | 1.41 | 138 | 9.58 | 100 | -304 |
| extracted | ff_-40C_1.98V | 0.41 | 7.2 | 1.06 | 189 | 18 | 156 | -154 |

## Area and sign-off

Cell bounding box 113.7 µm² (limit ≤ 120 µm²).

KLayout DRC 0, Magic DRC 0, LVS match: **clean**.

Specification status — schematic: meets every row; extracted: meets every row.

![layout](layout_doubletail.png)
