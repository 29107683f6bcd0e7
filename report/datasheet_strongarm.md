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
| M1 | 2.75 | 0.4 | 1 |
| M3 | 1.0 | 0.15 | 1 |
| MCKN | 0.5 | 0.15 | 1 |
| MCKP | 1.0 | 0.15 | 1 |
| MD | 0.9 | 0.4 | 1 |
| MDC | 0.42 | 0.3 | 1 |
| MDL | 0.49 | 0.4 | 1 |
| MIN | 0.42 | 0.15 | 1 |
| MIP | 0.42 | 0.15 | 1 |
| MKN | 0.5 | 0.15 | 1 |
| MKP | 1.0 | 0.15 | 1 |
| MLN | 0.5 | 0.15 | 1 |
| MLP | 1.0 | 0.15 | 1 |
| MR | 0.5 | 0.15 | 1 |

## Conditions

VDD 1.8 V ±10 %, strobe 100 MHz, ML 50 fF floating, VREF 0.8 V, VCM range 0.7–1.0 V, ΔVin for delay/energy/kickback 5 mV, 2 fF per output.

## Figures (worst over corners; tt in brackets)

| row | limit (brief) | schematic | extracted |
|---|---|---|---|
| input-referred noise | ≤ 1 mV rms (1) | 0.648 [0.547] ss_125C_1.62V **PASS** | 0.648 [0.547] ss_125C_1.62V **PASS** |
| offset sigma | ≤ 10 mV (10) | 9.86 [6.82] ss_125C_1.62V **PASS** | 14.8 [13] ff_-40C_1.98V **FAIL** |
| CLK-Q delay at 5 mV | ≤ 1.5 ns (1.5) | 0.811 [0.712] ss_125C_1.62V **PASS** | inf [inf] tt_27C_1.8V **FAIL** |
| energy per decision | ≤ 200 fJ (200) | 144 [122] ff_-40C_1.98V **PASS** | 261 [218] ff_-40C_1.98V **FAIL** |
| kickback on the match line | ≤ 20 mV (20) | 14.2 [11.3] ss_125C_1.62V **PASS** | 14.6 [11.8] ss_125C_1.62V **PASS** |
| sense-amplifier area | ≤ 120 µm² (120) | 110 [110] layout **PASS** | 110 [110] layout **PASS** |
| match versus one-mismatch margin | ≥ 3 sigma (3) | 67.5 [115] ss_125C_1.62V **PASS** | 65.8 [119] ss_125C_1.62V **PASS** |
| noise over VCM 0.7-1 V | ≤ 1 mV rms (1) | inf [—] VCM 0.70 V **FAIL** | inf [—] VCM 0.70 V **FAIL** |

## Every corner

| view | corner | noise | offset | delay | energy | kickback | margin | ps/dec |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 0.547 | 7.72 | 0.712 | 122 | 11.3 | 106 | -208 |
| schematic | ss_125C_1.62V | 0.648 | 9.86 | 0.811 | 110 | 14.2 | 67.5 | -143 |
| schematic | ff_-40C_1.98V | 0.313 | 7.13 | 0.724 | 144 | 8.99 | 116 | -133 |
| extracted | tt_27C_1.8V | — | 12.6 | inf | 218 | 11.8 | 111 | -190 |
| extracted | ss_125C_1.62V | — | 12.3 | inf | 187 | 14.6 | 66 | -194 |
| extracted | ff_-40C_1.98V | — | 14.8 | inf | 261 | 12 | 123 | -182 |

## Area and sign-off

Cell bounding box 109.7 µm² (limit ≤ 120 µm²).

KLayout DRC 0, Magic DRC 0, LVS match: **clean**.

Specification status — schematic: fails noise_vcm; extracted: fails offset, delay, energy, noise_vcm.

![layout](layout_strongarm.png)
