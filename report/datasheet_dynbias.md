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
| M10 | 1.2 | 0.15 | 1 |
| M12 | 0.42 | 0.15 | 1 |
| M3A | 0.6 | 0.15 | 1 |
| M3B | 1.2 | 0.15 | 2 |
| M4 | 0.42 | 0.15 | 1 |
| MCKN | 0.42 | 0.6 | 1 |
| MCKP | 0.42 | 0.15 | 1 |
| MD | 2.47 | 0.3 | 1 |
| MEQ | 0.42 | 0.15 | 1 |
| MKR | 0.42 | 0.35 | 1 |
| MLN | 0.5 | 0.15 | 1 |
| MLP | 1.0 | 0.15 | 1 |
| MRT | 0.42 | 0.15 | 1 |

## Conditions

VDD 1.8 V ±10 %, strobe 100 MHz, ML 50 fF floating, VREF 0.8 V, VCM range 0.7–1.0 V, ΔVin for delay/energy/kickback 5 mV, 2 fF per output.

## Figures (worst over corners; tt in brackets)

| row | limit (brief) | schematic | extracted |
|---|---|---|---|
| input-referred noise | ≤ 1 mV rms (1) | 0.536 [0.425] ss_125C_1.62V **PASS** | inf [inf] tt_27C_1.8V **FAIL** |
| offset sigma | ≤ 10 mV (10) | 5.37 [4.47] ss_125C_1.62V **PASS** | 9.5 [6.78] ss_125C_1.62V **PASS** |
| CLK-Q delay at 5 mV | ≤ 1.5 ns (1.5) | 1.48 [1.38] ff_-40C_1.98V **PASS** | inf [inf] tt_27C_1.8V **FAIL** |
| energy per decision | ≤ 200 fJ (200) | 134 [122] ff_-40C_1.98V **PASS** | 202 [202] tt_27C_1.8V **FAIL** |
| kickback on the match line | ≤ 20 mV (20) | 17.2 [12.2] ff_-40C_1.98V **PASS** | 21.1 [16.1] ff_-40C_1.98V **FAIL** |
| sense-amplifier area | ≤ 120 µm² (120) | 115 [115] layout **PASS** | 115 [115] layout **PASS** |
| match versus one-mismatch margin | ≥ 3 sigma (3) | 124 [178] ss_125C_1.62V **PASS** | 0 [0] tt_27C_1.8V **FAIL** |
| noise over VCM 0.7-1 V | ≤ 1 mV rms (1) | inf [—] VCM 0.70 V **FAIL** | inf [—] VCM 0.70 V **FAIL** |

## Every corner

| view | corner | noise | offset | delay | energy | kickback | margin | ps/dec |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 0.425 | 4.47 | 1.38 | 122 | 12.2 | 178 | -364 |
| schematic | ss_125C_1.62V | 0.536 | 5.37 | 1.26 | 109 | 7.28 | 124 | -227 |
| schematic | ff_-40C_1.98V | 0.346 | 4.35 | 1.48 | 134 | 17.2 | 184 | -373 |
| extracted | tt_27C_1.8V | inf | 6.78 | inf | 202 | 16.1 | 0 | -991 |
| extracted | ss_125C_1.62V | 0.738 | 9.5 | inf | 188 | 11.3 | 90.1 | -395 |
| extracted | ff_-40C_1.98V | inf | 6.9 | inf | 198 | 21.1 | 0 | — |

## First strobe after idle / steady state (the figures above are the worse of the two)

| view | corner | offset mV | delay ns | energy fJ | kickback mV | margin σ | strobes | TAIL before strobe V |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 4.47 / 4.47 | 1.38 / 1.38 | 122 / 121 | 12.2 / 12.2 | 178 / 178 | 3 | 1.8 / 1.8 |
| schematic | ss_125C_1.62V | 5.37 / 5.32 | 1.26 / 1.26 | 109 / 109 | 7.28 / 7.28 | 124 / 126 | 3 | 1.62 / 1.62 |
| schematic | ff_-40C_1.98V | 4.32 / 4.35 | 1.48 / 1.47 | 134 / 133 | 17.2 / 17.2 | 184 / 184 | 3 | 1.98 / 1.98 |
| extracted | tt_27C_1.8V | 6.69 / 6.78 | inf / inf | 202 / 200 | 16.1 / 16 | 0 / 0 | 5 | 1.8 / 1.8 |
| extracted | ss_125C_1.62V | 9.37 / 9.5 | inf / inf | 188 / 188 | 11.3 / 11.3 | 90.1 / 91.4 | 5 | 1.62 / 1.62 |
| extracted | ff_-40C_1.98V | 6.82 / 6.9 | inf / inf | 198 / 196 | 21.1 / 21 | 0 / 0 | 5 | 1.98 / 1.98 |

## Area and sign-off

Cell bounding box 114.9 µm² (limit ≤ 120 µm²).

KLayout DRC 0, Magic DRC 0, LVS match: **clean**.

Specification status — schematic: does not meet noise_vcm (FAIL); extracted: does not meet noise (FAIL), delay (FAIL), energy (FAIL), kickback (FAIL), margin (FAIL), noise_vcm (FAIL).

![layout](layout_dynbias.png)
