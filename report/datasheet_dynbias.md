# Datasheet: `chimla_dynbias`

Written by `chimla compare`. Sizes: `sizes/dynbias.yaml`; limits: `spec/mlsa.yaml`.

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
| CTAIL | 6.5 | 6.5 | MIM, W × L side |
| M1 | 2.75 | 0.4 | 1 |
| M10 | 0.5 | 0.15 | 1 |
| M3A | 1.0 | 0.15 | 1 |
| M3B | 0.5 | 0.15 | 1 |
| M4 | 0.5 | 0.15 | 1 |
| MCKN | 0.5 | 0.15 | 1 |
| MCKP | 1.0 | 0.15 | 1 |
| MD | 0.65 | 0.3 | 1 |
| MDC | 0.42 | 0.3 | 1 |
| MKN | 0.5 | 0.15 | 1 |
| MKP | 1.0 | 0.15 | 1 |
| MLN | 0.5 | 0.15 | 1 |
| MLP | 1.0 | 0.15 | 1 |
| MT2 | 0.42 | 0.5 | 1 |

## Conditions

VDD 1.8 V ±10 %, strobe 100 MHz, ML 50 fF floating, VREF 0.8 V, VCM range 0.7–1.0 V, ΔVin for delay/energy/kickback 5 mV, 2 fF per output.

## Figures (worst over corners; tt in brackets)

| row | limit (brief) | schematic | extracted |
|---|---|---|---|
| input-referred noise | ≤ 1 mV rms (1) | 0.635 [0.539] ss_125C_1.62V **PASS** | 0.635 [0.539] ss_125C_1.62V **PASS** |
| offset sigma | ≤ 10 mV (10) | 8.62 [6.95] ss_125C_1.62V **PASS** | 12.5 [9.2] ff_-40C_1.98V **FAIL** |
| CLK-Q delay at 5 mV | ≤ 1.5 ns (1.5) | 1.27 [1.03] ff_-40C_1.98V **PASS** | inf [inf] tt_27C_1.8V **FAIL** |
| energy per decision | ≤ 200 fJ (200) | 179 [121] ff_-40C_1.98V **PASS** | 437 [292] ff_-40C_1.98V **FAIL** |
| kickback on the match line | ≤ 20 mV (20) | 14.8 [11.8] ss_125C_1.62V **PASS** | 13 [11.3] ss_125C_1.62V **PASS** |
| sense-amplifier area | ≤ 120 µm² (120) | 98.6 [98.6] layout **PASS** | 98.6 [98.6] layout **PASS** |
| match versus one-mismatch margin | ≥ 3 sigma (3) | 87.3 [113] ss_125C_1.62V **PASS** | -inf [119] ff_-40C_1.98V **FAIL** |
| noise over VCM 0.7-1 V | ≤ 1 mV rms (1) | inf [—] VCM 0.70 V **FAIL** | inf [—] VCM 0.70 V **FAIL** |

## Every corner

| view | corner | noise | offset | delay | energy | kickback | margin | ps/dec |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 0.539 | 5.6 | 1.03 | 121 | 11.8 | 143 | -268 |
| schematic | ss_125C_1.62V | 0.635 | 8.62 | 1.17 | 95 | 14.8 | 87.3 | -152 |
| schematic | ff_-40C_1.98V | 0.429 | 5.72 | 1.27 | 179 | 9.03 | 161 | -261 |
| extracted | tt_27C_1.8V | — | 9.4 | inf | 292 | 11.3 | 106 | -899 |
| extracted | ss_125C_1.62V | — | 9.66 | 2.84 | 176 | 13 | 64 | -426 |
| extracted | ff_-40C_1.98V | — | 12.5 | inf | 437 | 11 | -inf | — |

## Area and sign-off

Cell bounding box 98.6 µm² (limit ≤ 120 µm²).

KLayout DRC 0, Magic DRC 0, LVS match: **clean**.

Specification status — schematic: fails noise_vcm; extracted: fails offset, delay, energy, margin, noise_vcm.

![layout](layout_dynbias.png)
