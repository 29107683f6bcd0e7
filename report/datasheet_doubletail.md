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
| M10 | 0.8 | 0.3 | 1 |
| M3 | 0.7 | 0.15 | 1 |
| M4 | 0.42 | 0.15 | 1 |
| MCKN | 0.42 | 0.15 | 1 |
| MCKP | 0.42 | 0.15 | 1 |
| MD | 0.85 | 0.4 | 1 |
| MDC | 0.42 | 0.3 | 1 |
| MDL | 0.49 | 0.4 | 1 |
| MIN | 0.42 | 0.15 | 1 |
| MIP | 0.42 | 0.15 | 1 |
| MKN | 0.5 | 0.15 | 1 |
| MKP | 1.0 | 0.15 | 1 |
| MLN | 0.5 | 0.15 | 1 |
| MLP | 0.42 | 0.3 | 1 |
| MT2 | 1.0 | 0.15 | 1 |

## Conditions

VDD 1.8 V ±10 %, strobe 100 MHz, ML 50 fF floating, VREF 0.8 V, VCM range 0.7–1.0 V, ΔVin for delay/energy/kickback 5 mV, 2 fF per output.

## Figures (worst over corners; tt in brackets)

| row | limit (brief) | schematic | extracted |
|---|---|---|---|
| input-referred noise | ≤ 1 mV rms (1) | 0.766 [0.621] ss_125C_1.62V **PASS** | — [—]  **n/m** |
| offset sigma | ≤ 10 mV (10) | 8.51 [7.45] ss_125C_1.62V **PASS** | — [—]  **n/m** |
| CLK-Q delay at 5 mV | ≤ 1.5 ns (1.5) | 1.01 [0.757] ss_125C_1.62V **PASS** | — [—]  **n/m** |
| energy per decision | ≤ 200 fJ (200) | 188 [152] ff_-40C_1.98V **PASS** | — [—]  **n/m** |
| kickback on the match line | ≤ 20 mV (20) | 15.4 [12.4] ss_125C_1.62V **PASS** | — [—]  **n/m** |
| sense-amplifier area | ≤ 120 µm² (120) | 117 [117] layout **PASS** | 117 [117] layout **PASS** |
| match versus one-mismatch margin | ≥ 3 sigma (3) | 69.6 [105] ss_125C_1.62V **PASS** | — [—]  **n/m** |
| noise over VCM 0.7-1 V | ≤ 1 mV rms (1) | — [—]  **n/m** | — [—]  **n/m** |

## Every corner

| view | corner | noise | offset | delay | energy | kickback | margin | ps/dec |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 0.621 | 7.45 | 0.757 | 152 | 12.4 | 105 | -212 |
| schematic | ss_125C_1.62V | 0.766 | 8.51 | 1.01 | 128 | 15.4 | 69.6 | -267 |
| schematic | ff_-40C_1.98V | 0.501 | 7.45 | 0.717 | 188 | 9.26 | 114 | -104 |

## Area and sign-off

Cell bounding box 117.0 µm² (limit ≤ 120 µm²).

Sign-off: not run.

Specification status — schematic: fails noise_vcm; extracted: fails noise, offset, delay, energy, kickback, margin, noise_vcm.

![layout](layout_doubletail.png)
