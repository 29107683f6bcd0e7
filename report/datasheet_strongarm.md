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
| MD | 0.45 | 1.5 | 1 |
| MDC | 0.42 | 0.15 | 1 |
| MKR | 0.42 | 1.0 | 1 |
| MLN | 0.5 | 0.15 | 1 |
| MLP | 1.0 | 0.15 | 1 |
| MR | 0.5 | 0.15 | 1 |

## Conditions

VDD 1.8 V ±10 %, strobe 100 MHz, ML 50 fF floating, VREF 0.8 V, VCM range 0.7–1.0 V, ΔVin for delay/energy/kickback 5 mV, 2 fF per output.

## Figures (worst over corners; tt in brackets)

| row | limit (brief) | schematic | extracted |
|---|---|---|---|
| input-referred noise | ≤ 1 mV rms (1) | 0.689 [0.456] ss_125C_1.62V **PASS** | — [—]  **n/m** |
| offset sigma | ≤ 10 mV (10) | 12.4 [8.14] ss_125C_1.62V **FAIL** | — [—]  **n/m** |
| CLK-Q delay at 5 mV | ≤ 1.5 ns (1.5) | inf [0.679] ss_125C_1.62V **FAIL** | — [—]  **n/m** |
| energy per decision | ≤ 200 fJ (200) | 97.3 [88.1] ff_-40C_1.98V **PASS** | — [—]  **n/m** |
| kickback on the match line | ≤ 20 mV (20) | 21.6 [21.3] ss_125C_1.62V **FAIL** | — [—]  **n/m** |
| sense-amplifier area | ≤ 120 µm² (120) | 116 [116] layout **PASS** | 116 [116] layout **PASS** |
| match versus one-mismatch margin | ≥ 3 sigma (3) | 68.2 [110] ss_125C_1.62V **PASS** | — [—]  **n/m** |
| noise over VCM 0.7-1 V | ≤ 1 mV rms (1) | — [—]  **n/m** | — [—]  **n/m** |

## Every corner

| view | corner | noise | offset | delay | energy | kickback | margin | ps/dec |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 0.456 | 8.14 | 0.679 | 88.1 | 21.3 | 110 | -117 |
| schematic | ss_125C_1.62V | 0.689 | 12.4 | inf | 78.3 | 21.6 | 68.2 | -80.5 |
| schematic | ff_-40C_1.98V | 0.275 | 6.84 | 0.582 | 97.3 | 20.5 | 121 | -149 |

## Area and sign-off

Cell bounding box 116.5 µm² (limit ≤ 120 µm²).

Sign-off: not run.

Specification status — schematic: fails offset, delay, kickback, noise_vcm; extracted: fails noise, offset, delay, energy, kickback, margin, noise_vcm.

![layout](layout_strongarm.png)
