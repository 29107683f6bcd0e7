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
| M1 | 2.5 | 0.4 | 1 |
| M3 | 2.0 | 0.15 | 1 |
| MD | 0.5 | 1.8 | 1 |
| MKR | 0.42 | 0.45 | 1 |
| MLN | 0.75 | 0.15 | 1 |
| MLP | 1.0 | 0.15 | 1 |
| MR | 0.5 | 0.15 | 1 |

## Conditions

VDD 1.8 V ±10 %, strobe 100 MHz, ML 50 fF floating, VREF 0.8 V, VCM range 0.7–1.0 V, ΔVin for delay/energy/kickback 5 mV, 2 fF per output.

## Figures (worst over corners; tt in brackets)

| row | limit (brief) | schematic | extracted |
|---|---|---|---|
| input-referred noise | ≤ 1 mV rms (1) | 0.607 [0.554] ss_125C_1.62V **PASS** | 0.519 [0.33] ss_125C_1.62V **PASS** |
| offset sigma | ≤ 10 mV (10) | 8.37 [6.26] ss_125C_1.62V **PASS** | 7.23 [7.23] tt_27C_1.8V **PASS** |
| CLK-Q delay at 5 mV | ≤ 1.5 ns (1.5) | 0.645 [0.611] ss_125C_1.62V **PASS** | 1.14 [1.13] ff_-40C_1.98V **PASS** |
| energy per decision | ≤ 200 fJ (200) | 99.5 [88.5] ff_-40C_1.98V **PASS** | 160 [138] ff_-40C_1.98V **PASS** |
| kickback on the match line | ≤ 20 mV (20) | 16.1 [14.1] ff_-40C_1.98V **PASS** | 17 [15.9] ff_-40C_1.98V **PASS** |
| sense-amplifier area | ≤ 120 µm² (120) | 112 [112] layout **PASS** | 112 [112] layout **PASS** |
| match versus one-mismatch margin | ≥ 3 sigma (3) | 70.2 [128] ss_125C_1.62V **PASS** | 87.6 [118] ss_125C_1.62V **PASS** |
| noise over VCM 0.7-1 V | ≤ 1 mV rms (1) | 0.757 [—] VCM 1.00 V **PASS** | 0.757 [—] VCM 1.00 V **PASS** |

## Every corner

| view | corner | noise | offset | delay | energy | kickback | margin | ps/dec |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 0.554 | 7.11 | 0.611 | 88.5 | 14.1 | 111 | -126 |
| schematic | ss_125C_1.62V | 0.607 | 8.37 | 0.645 | 80.7 | 11.6 | 70.2 | -124 |
| schematic | ff_-40C_1.98V | 0.37 | 6.84 | 0.587 | 99.5 | 16.1 | 118 | -127 |
| extracted | tt_27C_1.8V | 0.33 | 6.49 | 1.13 | 138 | 15.9 | 146 | -202 |
| extracted | ss_125C_1.62V | 0.519 | 6.47 | 1.09 | 120 | 13.5 | 87.6 | -221 |
| extracted | ff_-40C_1.98V | 0.318 | 6.57 | 1.14 | 160 | 17 | 153 | -208 |

## Area and sign-off

Cell bounding box 111.9 µm² (limit ≤ 120 µm²).

KLayout DRC 0, Magic DRC 0, LVS match: **clean**.

Specification status — schematic: meets every row; extracted: meets every row.

![layout](layout_strongarm.png)
