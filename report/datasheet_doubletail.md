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
| M10 | 0.6 | 0.3 | 1 |
| M3 | 1.0 | 0.15 | 1 |
| M4 | 0.5 | 0.15 | 1 |
| MCKN | 0.5 | 0.15 | 1 |
| MCKP | 1.0 | 0.15 | 1 |
| MD | 0.92 | 0.4 | 1 |
| MDC | 0.42 | 0.3 | 1 |
| MDL | 0.49 | 0.4 | 1 |
| MIN | 0.42 | 0.15 | 1 |
| MIP | 0.42 | 0.15 | 1 |
| MKN | 0.5 | 0.15 | 1 |
| MKP | 1.0 | 0.15 | 1 |
| MLN | 0.5 | 0.15 | 1 |
| MLP | 1.0 | 0.15 | 1 |
| MT2 | 0.42 | 0.3 | 1 |

## Conditions

VDD 1.8 V ±10 %, strobe 100 MHz, ML 50 fF floating, VREF 0.8 V, VCM range 0.7–1.0 V, ΔVin for delay/energy/kickback 5 mV, 2 fF per output.

## Figures (worst over corners; tt in brackets)

| row | limit (brief) | schematic | extracted |
|---|---|---|---|
| input-referred noise | ≤ 1 mV rms (1) | 1.54 [0.625] ss_125C_1.62V **FAIL** | 1.54 [0.625] ss_125C_1.62V **FAIL** |
| offset sigma | ≤ 10 mV (10) | 12.7 [8.35] ss_125C_1.62V **FAIL** | 15 [8.52] ss_125C_1.62V **FAIL** |
| CLK-Q delay at 5 mV | ≤ 1.5 ns (1.5) | 0.849 [0.617] ss_125C_1.62V **PASS** | inf [1.15] ff_-40C_1.98V **FAIL** |
| energy per decision | ≤ 200 fJ (200) | 174 [143] ff_-40C_1.98V **PASS** | 326 [262] ff_-40C_1.98V **FAIL** |
| kickback on the match line | ≤ 20 mV (20) | 14.7 [13] ss_125C_1.62V **PASS** | 16.5 [13.2] ss_125C_1.62V **PASS** |
| sense-amplifier area | ≤ 120 µm² (120) | 117 [117] layout **PASS** | 117 [117] layout **PASS** |
| match versus one-mismatch margin | ≥ 3 sigma (3) | 45.8 [94.4] ss_125C_1.62V **PASS** | 35.8 [94.6] ss_125C_1.62V **PASS** |
| noise over VCM 0.7-1 V | ≤ 1 mV rms (1) | 2.96 [—] VCM 1.00 V **FAIL** | 2.96 [—] VCM 1.00 V **FAIL** |

## Every corner

| view | corner | noise | offset | delay | energy | kickback | margin | ps/dec |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 0.625 | 9.35 | 0.617 | 143 | 13 | 83.7 | -132 |
| schematic | ss_125C_1.62V | 1.54 | 12.7 | 0.849 | 124 | 14.7 | 45.8 | -135 |
| schematic | ff_-40C_1.98V | 0.458 | 8.47 | 0.602 | 174 | 9.87 | 103 | -73.5 |
| extracted | tt_27C_1.8V | — | 11.2 | 1.15 | 262 | 13.2 | 70.4 | -186 |
| extracted | ss_125C_1.62V | — | 15 | 1.48 | 217 | 16.5 | 36 | -209 |
| extracted | ff_-40C_1.98V | — | 11.1 | inf | 326 | 13.5 | 91.2 | -127 |

## Area and sign-off

Cell bounding box 117.0 µm² (limit ≤ 120 µm²).

KLayout DRC 0, Magic DRC 0, LVS match: **clean**.

Specification status — schematic: fails noise, offset, noise_vcm; extracted: fails noise, offset, delay, energy, noise_vcm.

![layout](layout_doubletail.png)
