# StrongARM in periodic operation (issue 13)

Measured on a scratch 4-strobe deck outside the repo (the bench harness of `bench_base.cir.j2`, CLK at 10 ns
period, the 50 fF ML re-precharged in every reset and floated 100 ps before each CLK rise, 2 fF loads), seed-free
nominal figures; trip point by bisection on ΔVin to 0.2 mV; kick and CLK-Q at ±5 mV; energy over one period
with the clock pin's charge drawn from VDD (`harness.energy`). Strobe 0 is the first after idle (the DC
operating point), strobe 3 the steady state.

## Why the reset left TAIL undefined

In reset M3 is off and the pair, gates at ~0.8 V and drains held at VDD by MR3/MR4, is the only path that charges
TAIL. It does so in weak inversion: every ~40 mV that TAIL rises divides its current by e, so it reaches
0.59 V only after a long idle and 0.28 V after a 5 ns reset (tt/27/1.8). At 0.28 V the pair is already in weak
inversion before the edge and holds part of its channel charge, so the ML kick changed sign
(−14 → +13 mV) and the floating-ML trip point moved −1.6 → −7.9 mV (schematic; extracted −2.9 → −10.1 mV,
reproducing the issue's figures with the old cell).

## The reset chosen: TAIL to VDD through MRT

| candidate (tt/27/1.8, schematic, before any re-trim) | TAIL before strobe 0 / strobe 3 | trip 0 / 3 | energy |
|---|---|---|---|
| none (old cell) | 0.588 / 0.284 V | −1.6 / −7.9 mV | 88 fJ |
| diode NMOS clamp TAIL→VSS, 0.42/0.15 | 0.419 / 0.282 V | −4.1 / −8.1 mV | 87 fJ |
| PMOS to INN (TAIL to VREF), gate CLK | 0.800 / 0.359 V | +0.7 / −5.5 mV | 89 fJ |
| **PMOS to VDD (MRT 0.42/0.15), gate CLK** | **1.800 / 1.800 V** | **+10.8 / +10.8 mV** | 106 fJ |

Any level the pair itself sets (the clamp) is reached in weak inversion again; a PMOS to VREF has its body at VDD
(|Vth| ~0.7 V at 1 V of body bias) and stalls the same way, and would load the reference. MRT to VDD turns the pair
fully off, draws no static current, and makes strobe 0 and strobe 3 identical (within the bisection step). Its
cost is the one the brief names: Ctail·VDD² (+18 fJ at tt, +20 at ff on the schematic) and TAIL's 1.8 V fall at
the edge through the pair's gate-source overlap, Cov·W·VDD = 1.1 fC = 19 mV on the floating ML: trip
+10.8/+12.2/+14.2 mV and kick −27/−23/−31 mV at tt, ss/125/1.62, ff/−40/1.98 before re-trim.

## Re-trim of the compensator

- MDC (0.55/0.15, on CLK) is back: it returns overlap charge ∝ VDD at the CLK edge, where the TAIL edge now takes
  it (without it: kick −27/−23/−31 mV).
- MKS (nfet 0.55/0.15, gate TAIL) holds KD low until TAIL has fallen. MD's channel is an ~8 fF capacitor to KD;
  with KD free to follow CLK through MKR it returned its charge ahead of the pair at ff/−40/1.98 (+19.5 mV peak
  30 ps after the edge). Because TAIL is VDD in every reset, MKS also resets KD every cycle, so KD's timing is
  history-free too. (1.0 wide measured the same within ~1 mV but raised the MKR band: 122.5 µm².)
- MKR 0.42/0.4 and MD 0.57/1.8 set the level. Sensitivities measured: MD +0.1 µm moves the trip −5/−3/−5 mV
  (tt/ss/ff), MKR L 0.45 → 0.3 moves it −2/−7/−1 mV (KD speed matters most at ss), MDC +0.05 µm −0.8 mV everywhere.

## Figures (4 strobes, nominal)

| view, corner | trip strobe 0 / 3 | kick 0 / 3 | CLK-Q 0 / 3 | energy 0 / 3 |
|---|---|---|---|---|
| schematic tt/27/1.8 | −2.5 / −2.5 mV | 14.3 / 14.1 mV | 0.63 / 0.63 ns | 121 / 121 fJ |
| schematic ss/125/1.62 | −0.3 / −0.3 mV | 11.9 / 12.1 mV | 0.64 / 0.64 ns | 107 / 107 fJ |
| schematic ff/−40/1.98 | −0.1 / −0.1 mV | 16.8 / 16.9 mV | 0.58 / 0.58 ns | 136 / 135 fJ |
| extracted tt/27/1.8 | +1.9 / +1.9 mV | 18.7 / 18.5 mV | 1.10 / 1.10 ns | 194 / 194 fJ |
| extracted ss/125/1.62 | +3.5 / +3.5 mV | 16.3 / 16.1 mV | 1.20 / 1.20 ns | 168 / 168 fJ |
| extracted ff/−40/1.98 | +3.9 / +3.9 mV | **21.6 / 21.4 mV** | 1.17 / 1.17 ns | **228 / 228 fJ** |

The cell is now history-independent: every figure of strobe 0 and strobe 3 agrees within the bisection step and
0.3 mV of kick. Area 111.9 µm² (MDC1/2 and MKS fit in the MKR band, MRT in the PMOS band), KLayout DRC 0, Magic
DRC 0, netgen unique match.

## What is not met yet

After extraction the energy at ff (228 fJ against 200) and the kick at ff (21.6 mV against 20). Extraction adds
+93 fJ at ff against +60 for the old cell: TAIL now swings VDD and carries 4.95 fF of wiring (2.35 before) because
it runs from the input band up to MKS's gate (MKR band) and MRT (PMOS band); KD's wiring grew 2.1 → 3.7 fF.
Next steps, in order: bring MRT next to the tail (a small n-well under the input band or the MKR band) and feed
MKS's gate from the same short stub, which should return most of the wiring share; then re-trim MD for the
extracted trip (+2..+4 mV, i.e. ~0.05 µm more MD) and the ff kick.
