# Datasheet: `chimla_strongarm`

Written by `chimla compare`. Sizes: `sizes/strongarm.yaml`; limits: `spec/mlsa.yaml`.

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
| M1 | 2.25 | 0.4 | 1 |
| M3 | 1.35 | 0.15 | 1 |
| MD | 0.52 | 1.8 | 1 |
| MDC | 0.42 | 0.15 | 1 |
| MKR | 0.42 | 0.5 | 1 |
| MKS | 0.42 | 0.15 | 1 |
| MLN | 0.75 | 0.15 | 1 |
| MLP | 1.0 | 0.15 | 1 |
| MR | 0.42 | 0.15 | 1 |
| MRT | 0.42 | 0.15 | 1 |

## Conditions

VDD 1.8 V ±10 %, strobe 100 MHz, ML 50 fF floating, VREF 0.8 V, VCM range 0.7–1.0 V, ΔVin for delay/energy/kickback 5 mV, 2 fF per output.

## Figures (worst over corners; tt in brackets)

| row | limit (brief) | schematic | extracted |
|---|---|---|---|
| input-referred noise | ≤ 1 mV rms (1) | 0.772 [0.466] ss_125C_1.62V **PASS** | 0.565 [0.45] ss_125C_1.62V **PASS** |
| offset sigma | ≤ 10 mV (10) | 6.41 [6.41] tt_27C_1.8V **PASS** | 5.95 [5.63] ss_125C_1.62V **PASS** |
| CLK-Q delay at 5 mV | ≤ 1.5 ns (1.5) | 0.712 [0.689] ss_125C_1.62V **PASS** | 1.22 [1.16] ss_125C_1.62V **PASS** |
| energy per decision | ≤ 200 fJ (200) | 119 [106] ff_-40C_1.98V **PASS** | 199 [173] ff_-40C_1.98V **PASS** |
| kickback on the match line | ≤ 20 mV (20) | 15.8 [12.2] ff_-40C_1.98V **PASS** | 19 [16.1] ff_-40C_1.98V **PASS** |
| sense-amplifier area | ≤ 120 µm² (120) | 117 [117] layout **PASS** | 117 [117] layout **PASS** |
| match versus one-mismatch margin | ≥ 3 sigma (3) | 87.6 [137] ss_125C_1.62V **PASS** | 90.2 [141] ss_125C_1.62V **PASS** |
| noise over VCM 0.7-1 V | ≤ 1 mV rms (1) | 0.797 [—] VCM 1.00 V **PASS** | 0.725 [—] VCM 1.00 V **PASS** |

## Every corner

| view | corner | noise | offset | delay | energy | kickback | margin | ps/dec |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 0.466 | 6.41 | 0.689 | 106 | 12.2 | 137 | -137 |
| schematic | ss_125C_1.62V | 0.772 | 6.33 | 0.712 | 93.6 | 11.2 | 87.6 | -173 |
| schematic | ff_-40C_1.98V | 0.339 | 5.6 | 0.628 | 119 | 15.8 | 143 | -174 |
| extracted | tt_27C_1.8V | 0.45 | 5.63 | 1.16 | 173 | 16.1 | 141 | -232 |
| extracted | ss_125C_1.62V | 0.565 | 5.95 | 1.22 | 148 | 13.4 | 90.2 | -227 |
| extracted | ff_-40C_1.98V | 0.288 | 5.83 | 1.09 | 199 | 19 | 142 | -264 |

## First strobe after idle / steady state (the figures above are the worse of the two)

| view | corner | offset mV | delay ns | energy fJ | kickback mV | margin σ | strobes | TAIL before strobe V |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 6.41 / 6.41 | 0.689 / 0.689 | 106 / 106 | 12.2 / 12.2 | 137 / 137 | 3 | 1.8 / 1.8 |
| schematic | ss_125C_1.62V | 6.33 / 6.33 | 0.712 / 0.712 | 93.6 / 93.6 | 11.2 / 11.2 | 87.6 / 88.8 | 3 | 1.62 / 1.62 |
| schematic | ff_-40C_1.98V | 5.6 / 5.6 | 0.628 / 0.628 | 119 / 119 | 15.8 / 15.8 | 143 / 143 | 3 | 1.98 / 1.98 |
| extracted | tt_27C_1.8V | 5.63 / 5.63 | 1.16 / 1.16 | 173 / 173 | 16.1 / 16.1 | 141 / 141 | 3 | 1.8 / 1.8 |
| extracted | ss_125C_1.62V | 5.95 / 5.95 | 1.22 / 1.22 | 148 / 148 | 13.4 / 13.4 | 90.2 / 91.6 | 3 | 1.62 / 1.62 |
| extracted | ff_-40C_1.98V | 5.83 / 5.83 | 1.09 / 1.09 | 199 / 199 | 19 / 19 | 142 / 142 | 3 | 1.98 / 1.98 |

## Area and sign-off

Cell bounding box 116.9 µm² (limit ≤ 120 µm²).

KLayout DRC 0, Magic DRC 0, LVS match: **clean**.

Specification status — schematic: meets every row; extracted: meets every row.

![layout](layout_strongarm.png)
