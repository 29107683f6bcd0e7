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
| M10 | 1.5 | 0.15 | 1 |
| M12 | 0.42 | 0.15 | 1 |
| M3A | 0.6 | 0.15 | 1 |
| M3B | 0.5 | 0.15 | 1 |
| M4 | 0.42 | 0.15 | 1 |
| MCKN | 0.42 | 0.15 | 1 |
| MCKP | 0.42 | 0.15 | 1 |
| MD | 0.95 | 0.3 | 1 |
| MDC | 0.42 | 0.3 | 1 |
| MKR | 0.42 | 0.6 | 1 |
| MLN | 0.5 | 0.15 | 1 |
| MLP | 1.0 | 0.15 | 1 |

## Conditions

VDD 1.8 V ±10 %, strobe 100 MHz, ML 50 fF floating, VREF 0.8 V, VCM range 0.7–1.0 V, ΔVin for delay/energy/kickback 5 mV, 2 fF per output.

## Figures (worst over corners; tt in brackets)

| row | limit (brief) | schematic | extracted |
|---|---|---|---|
| input-referred noise | ≤ 1 mV rms (1) | 0.821 [0.544] ss_125C_1.62V **PASS** | 0.804 [0.583] ss_125C_1.62V **PASS** |
| offset sigma | ≤ 10 mV (10) | 7.22 [5.83] ff_-40C_1.98V **PASS** | 10.1 [6.66] ff_-40C_1.98V **FAIL** |
| CLK-Q delay at 5 mV | ≤ 1.5 ns (1.5) | 1.2 [1.11] ff_-40C_1.98V **PASS** | inf [3.51] ff_-40C_1.98V **FAIL** |
| energy per decision | ≤ 200 fJ (200) | 103 [91.8] ff_-40C_1.98V **PASS** | 159 [147] ff_-40C_1.98V **PASS** |
| kickback on the match line | ≤ 20 mV (20) | 17.1 [14.7] ff_-40C_1.98V **PASS** | 19.7 [17.5] ff_-40C_1.98V **PASS** |
| sense-amplifier area | ≤ 120 µm² (120) | 110 [110] layout **PASS** | 110 [110] layout **PASS** |
| match versus one-mismatch margin | ≥ 3 sigma (3) | 98.8 [136] ss_125C_1.62V **PASS** | 102 [133] ss_125C_1.62V **PASS** |
| noise over VCM 0.7-1 V | ≤ 1 mV rms (1) | 0.557 [—] VCM 1.00 V **PASS** | 0.557 [—] VCM 1.00 V **PASS** |

## Every corner

| view | corner | noise | offset | delay | energy | kickback | margin | ps/dec |
|---|---|---|---|---|---|---|---|---|
| schematic | tt_27C_1.8V | 0.544 | 5.84 | 1.11 | 91.8 | 14.7 | 134 | -272 |
| schematic | ss_125C_1.62V | 0.821 | 6.37 | 1.12 | 83.2 | 12.5 | 98.8 | -176 |
| schematic | ff_-40C_1.98V | 0.393 | 7.22 | 1.2 | 103 | 17.1 | 138 | -236 |
| extracted | tt_27C_1.8V | 0.583 | 7 | 3.51 | 147 | 17.5 | 144 | -729 |
| extracted | ss_125C_1.62V | 0.804 | 5.67 | 2.36 | 129 | 15.7 | 102 | -541 |
| extracted | ff_-40C_1.98V | 0.395 | 10.1 | inf | 159 | 19.7 | 148 | -809 |

## Area and sign-off

Cell bounding box 110.2 µm² (limit ≤ 120 µm²).

KLayout DRC 0, Magic DRC 0, LVS match: **clean**.

Specification status — schematic: meets every row; extracted: fails offset, delay.

![layout](layout_dynbias.png)
