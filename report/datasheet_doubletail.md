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
| M3 | 1.0 | 0.15 | 1 |
| M4 | 0.42 | 0.15 | 1 |
| M6 | 0.7 | 0.15 | 1 |
| MD | 2.3 | 0.5 | 1 |
| MDP | 0.7 | 0.6 | 1 |
| MKR | 0.42 | 0.25 | 1 |
| MKS | 0.42 | 0.15 | 1 |
| MLN | 0.5 | 0.15 | 1 |
| MLP | 0.42 | 0.15 | 1 |
| MRT | 0.42 | 0.15 | 1 |
| MSR | 0.42 | 0.15 | 1 |

## Conditions

VDD 1.8 V ±10 %, strobe 100 MHz, ML 50 fF floating, VREF 0.8 V, VCM range 0.7–1.0 V, ΔVin for delay/energy/kickback 5 mV, 2 fF per output.

## Figures (worst over corners; tt in brackets)

| row | limit (brief) | schematic | extracted |
|---|---|---|---|
| input-referred noise | ≤ 1 mV rms (1) | 0.738 [0.486] ss_125C_1.62V **PASS** | 0.734 [0.521] ss_125C_1.62V **PASS** |
| offset sigma | ≤ 10 mV (10) | 7.96 [6.9] ss_125C_1.62V **PASS** | 5.8 [5.64] ss_125C_1.62V **PASS** |
| CLK-Q delay at 5 mV | ≤ 1.5 ns (1.5) | 0.752 [0.57] ss_125C_1.62V **PASS** | 1.46 [1.12] ss_125C_1.62V **PASS** |
| energy per decision | ≤ 200 fJ (200) | 154 [135] ff_-40C_1.98V **PASS** | 289 [246] ff_-40C_1.98V **FAIL** |
| kickback on the match line | ≤ 20 mV (20) | 13.5 [11.2] ff_-40C_1.98V **PASS** | 18.6 [15.9] ff_-40C_1.98V **PASS** |
| sense-amplifier area | ≤ 120 µm² (120) | 112 [112] layout **PASS** | 112 [112] layout **PASS** |
| match versus one-mismatch margin | ≥ 3 sigma (3) | 69.4 [114] ss_125C_1.62V **PASS** | 85.5 [137] ss_125C_1.62V **PASS** |
| noise over VCM 0.7-1 V | ≤ 1 mV rms (1) | 0.988 [—] VCM 1.00 V **PASS** | 0.659 [—] VCM 1.00 V **PASS** |

## Every corner

| view | corner | noise | offset | delay | energy | kickback | margin | ps/dec |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 0.486 | 6.9 | 0.57 | 135 | 11.2 | 114 | -118 |
| schematic | ss_125C_1.62V | 0.738 | 7.96 | 0.752 | 119 | 9.73 | 69.4 | -177 |
| schematic | ff_-40C_1.98V | 0.453 | 6.61 | 0.456 | 154 | 13.5 | 122 | -89.5 |
| extracted | tt_27C_1.8V | 0.521 | 5.64 | 1.12 | 246 | 15.9 | 137 | -217 |
| extracted | ss_125C_1.62V | 0.734 | 5.8 | 1.46 | 209 | 13.1 | 85.5 | -265 |
| extracted | ff_-40C_1.98V | 0.432 | 5.77 | 0.91 | 289 | 18.6 | 140 | -188 |

## First strobe after idle / steady state (the figures above are the worse of the two)

| view | corner | offset mV | delay ns | energy fJ | kickback mV | margin σ | strobes | TAIL before strobe V |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 6.9 / 6.9 | 0.57 / 0.57 | 135 / 135 | 11.2 / 11.2 | 114 / 114 | 3 | 1.8 / 1.8 |
| schematic | ss_125C_1.62V | 7.96 / 7.96 | 0.752 / 0.752 | 119 / 119 | 9.73 / 9.73 | 69.4 / 70.4 | 3 | 1.62 / 1.62 |
| schematic | ff_-40C_1.98V | 6.61 / 6.61 | 0.456 / 0.456 | 154 / 154 | 13.5 / 13.5 | 122 / 122 | 3 | 1.98 / 1.98 |
| extracted | tt_27C_1.8V | 5.64 / 5.64 | 1.12 / 1.12 | 246 / 246 | 15.9 / 15.9 | 137 / 137 | 3 | 1.8 / 1.8 |
| extracted | ss_125C_1.62V | 5.8 / 5.8 | 1.46 / 1.46 | 209 / 209 | 13.1 / 13.1 | 85.5 / 86.9 | 3 | 1.62 / 1.62 |
| extracted | ff_-40C_1.98V | 5.77 / 5.77 | 0.91 / 0.91 | 289 / 289 | 18.6 / 18.6 | 140 / 140 | 3 | 1.98 / 1.98 |

## Area and sign-off

Cell bounding box 112.5 µm² (limit ≤ 120 µm²).

KLayout DRC 0, Magic DRC 0, LVS match: **clean**.

Specification status — schematic: meets every row; extracted: does not meet energy (FAIL).

![layout](layout_doubletail.png)
