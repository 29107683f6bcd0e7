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

## After extraction: where the energy went, and the second re-trim

Measured with the project's benches (`offset.systematic` for the nominal trip point of each mode, `decide.run` at
±5 mV for CLK-Q, energy and kick; first strobe and steady state), both views, the three short corners.

At 737c556 the extracted cell drew 228 fJ at ff/−40/1.98 (schematic 135). Removing the extracted C cards of one
net at a time from the PEX netlist (ff, steady strobe) gives each net's wiring share: TAIL −33 fJ, CLK −38,
KD −26, XN/XP −27, OUTN/OUTP −18, INP/INN −8. TAIL's share is larger than its 4.95 fF × VDD² (19 fJ) because
its couplings are to nets that swing the other way: TAIL falls as KD rises and CLK rises, and rises in reset as
they fall, so the 0.86 fF TAIL–KD and 0.43 fF TAIL–CLK were charged through ~2·VDD each time (~12 and ~7 fJ).
TAIL and KD ran as two stacked buses (met1 KD under met2 TAIL) along the bottom of the input band.

| candidate (extracted unless said) | tt E / kick / trip | ss E / kick / trip | ff E / kick / trip | area |
|---|---|---|---|---|
| 737c556 | 194 / 18.7 / +1.9 | 168 / 16.3 / +3.5 | 228 / 21.6 / +3.9 | 111.9 |
| MKS in the input band | — | — | — | 127.7 (TAIL 5.66 fF) |
| MKR band below the input band | — | — | — | 117.6 (TAIL 5.23 fF) |
| MD dummies in the MKR band (input band M1 M3 M2 only) | — | — | — | 157.5 |
| M1/M2 next to M3, MD outside (TAIL 3.9, KD 5.4 fF) | 193 / 21.7 / −1.1 | 166 / 19.4 / +0.7 | 223 / 24.3 / +0.5 | 111.9 |
| **TAIL quiet in the router (KD 2.4 fF, TAIL–KD 0.47)** | 187 / 18.6 / −2.1 | 162 / 16.0 / −2.6 | 215 / 21.7 / +0.9 | 116.9 |
| TAIL and KD both quiet | 196 / 18.3 / −1.5 | 168 / 15.9 / −1.1 | 226 / 21.3 / +1.1 | 116.9 |
| pair nf=2 (TAIL source shared) | 181 / 18.1 / +1.3 | 156 / 15.7 / +0.3 | 216 / 22.4 / +4.2 | 123.5 |
| + M3 1.5 (from TAIL quiet) | 184 / 19.1 / −2.4 | 161 / 16.4 / −3.8 | 210 / 22.0 / +0.7 | 116.9 |
| + MR 0.42 | 185 / 18.4 / −1.9 | 160 / 15.9 / −2.4 | 213 / 21.6 / +1.1 | 116.9 |
| + MKS 0.42 | 186 / 19.2 / −2.1 | 162 / 16.4 / −3.0 | 213 / 22.6 / +0.9 | 116.9 |
| M3 1.5, MR 0.42, MKS 0.42, MDC 0.42, MD 0.60 | 179 / 17.9 / −1.9 | 156 / 14.7 / −3.2 | 206 / 21.3 / +1.5 | 116.9 |
| same, MD 0.60, MKR 0.42/0.5 | 179 / 16.1 / −1.1 | 154 / 13.4 / −0.3 | 206 / 19.6 / +1.9 | 116.9 |
| same, MD 0.62, MKR 0.42/0.5 (B, commit 3ab4194) | 180 / 16.2 / −2.1 | 155 / 13.5 / −1.3 | 206 / 19.5 / +0.7 | 116.9 |
| B with M3 1.25 (MD 0.60, MKR 0.4) | 178 / 18.5 / −2.4 | 158 / 15.3 / −4.6 (CLK-Q 1.43 ns) | 203 / 22.1 / +1.1 | 116.9 |
| B with MLP 0.5 (latch PMOS; the router redraws KD 2.4 → 3.4 fF) | 178 / 16.0 / −0.7 | 154 / 13.3 / +1.7 | 206 / 19.1 / +1.9 | 111.3 |
| B with pair 2.25, MD 0.56 | 177 / 16.0 / −3.4 | 152 / 13.3 / −3.2 | 201 / 19.1 / −0.7 | 116.9 |
| B with pair 2.25, MD 0.52 | 174 / 15.8 / −1.1 | 149 / 13.2 / −0.7 | 201 / 18.8 / +1.5 | 116.9 |
| B with pair 2.25, MD 0.50 | 172 / 15.7 / +0.3 | 148 / 13.1 / +0.5 | 202 / 18.9 / +2.6 | 116.9 |
| B with pair 2.25, MD 0.52, MKR 0.42/0.4 | 174 / 17.5 / −1.7 | 151 / 14.5 / −2.8 | 201 / 20.7 / +1.1 | 116.9 |
| **B with pair 2.25, MD 0.52, M3 1.35 (chosen)** | **173 / 16.1 / −1.3** | **148 / 13.4 / −1.3** | **199 / 19.0 / +1.3** | **116.9** |
| chosen with MLP 0.7 / 0.5 | 173 / 171, 15.8 | 149 / 148, 13.3 | 202 / 200, 18.7 | 111.3 |
| pair 2.0, MD 0.46 (M3 1.35 / 1.2) | 172 / 171 | 148 / 149 (CLK-Q 1.40 / 1.51 ns, trip −3.6 / −4.2) | 198 / 196 | 106.5 |
| MKS dropped, MDC 0.42, MD 0.60, MKR 0.42/0.6 | 176 / 18.1 / +4.4 | 150 / 14.9 / +8.5 (wrong at −5 mV) | 203 / 22.1 / +5.6 | 116.9 |
| MDC dropped, MD 0.66 (MKS kept) | 172 / 19.2 / −0.7 | 151 / 14.6 / −3.2 | 201 / 24.7 / +3.8 | 116.9 |

Schematic ablations at ff (energy, fJ): MRT removed −30 (TAIL's swing; history-dependent again), MDC removed −7,
MD cut to minimum −13, MKS removed −8 (ff kick 22.9 mV: the early MD return it was added for).

Read: the kick at ff is an early spike at the CLK edge (+21.6 mV at 33 ps, extracted) — MDC and the MD return
ahead of the pair while TAIL, now heavier, is still falling — and a late −19 mV (the triode pair's charge that MD
does not quite return). MDC at minimum width with its share moved to MD (which returns only after MKS lets KD go)
and MKR longer (KD lags a little more) lower the spike without moving the late level; the spike is what sets
the ff kick row. Dropping MKS or MDC saves energy but puts the early spike back (22–25 mV) and spreads the trip.

## Figures (chosen sizes, nominal; first strobe / steady state)

| view, corner | trip first / steady | CLK-Q | energy | kick |
|---|---|---|---|---|
| schematic tt/27/1.8 | −1.7 / −1.7 mV | 0.69 / 0.69 ns | 106 / 106 fJ | 12.2 / 12.2 mV |
| schematic ss/125/1.62 | +0.7 / +0.7 mV | 0.71 / 0.71 ns | 94 / 94 fJ | 11.2 / 11.2 mV |
| schematic ff/−40/1.98 | +0.5 / +0.5 mV | 0.63 / 0.63 ns | 119 / 119 fJ | 15.8 / 15.8 mV |
| extracted tt/27/1.8 | −1.3 / −1.3 mV | 1.16 / 1.16 ns | 173 / 173 fJ | 16.1 / 16.1 mV |
| extracted ss/125/1.62 | −1.3 / −1.3 mV | 1.22 / 1.22 ns | 148 / 148 fJ | 13.4 / 13.4 mV |
| extracted ff/−40/1.98 | +1.3 / +1.3 mV | 1.09 / 1.09 ns | 199.4 / 199.4 fJ | 19.0 / 19.0 mV |

The `chimla bench` rows agree (extracted, short corners): energy 172.6 / 148.4 / 199.4 fJ at 5 mV (max over ΔVin
178.5 / 153.5 / 210.3 fJ, at 0.1 mV, where the decision takes longest), kick 16.1 / 13.4 / 19.0 mV (any ΔVin
16.7 / 13.9 / 19.7), CLK-Q 1.163 / 1.218 / 1.085 ns. Offset (tt, 10 runs, seed 1): 4.43 mV rms schematic
(σ 4.35, μ −0.84), 5.63 mV extracted (σ 5.50, μ −1.23). Noise at ss/125/1.62 extracted: 0.671 mV rms.

Sizes: M1 2.25/0.4 (was 2.5; offset budget share 0.66 → 0.67), M3 1.35/0.15 (2.0), MR 0.42/0.15 (0.5), MKS
0.42/0.15 (0.55), MDC 0.42/0.15 (0.55), MD 0.52/1.8 (0.57; ratio 0.231), MKR 0.42/0.5 (0.4); MRT 0.42/0.15,
MLN 0.75/0.15, MLP 1.0/0.15 unchanged. Floorplan: TAIL in the router's quiet set. Area 116.9 µm², KLayout DRC 0,
Magic DRC 0, netgen unique match. First strobe and steady state agree to the bisection step in every row (TAIL
and KD are reset from VDD/VSS every cycle). `tests/test_periodic.py` and `tests/test_decide.py -k strongarm`:
4 passed; `tests/test_size.py`: 6 passed.

## What is not met yet

Every row of the three short corners passes in both views, but two with thin margins: the extracted energy at
ff/−40/1.98 is 199.4 fJ against 200 (0.3 %), and the extracted ff kick 19.0 mV against 20. A re-route that
moves a few tenths of a fF onto TAIL, CLK or KD can push the energy over again (the MLP candidates above: the
schematic saved 4 fJ, the redrawn layout lost it). The remaining excess over the schematic (+80 fJ at ff) is the
wiring of the full-swing clocked nets: CLK 5.47 fF, TAIL 5.39 fF, X 2.45/2.60 fF, KD 2.41 fF (ablation at ff:
TAIL −23 fJ, CLK −32 fJ). Not tried yet: a TAIL route that does not take VSS shields beside it (2.7 of its
5.4 fF are to VSS, as the quiet set welcomes VSS beside it); a shorter TAIL run to MRT in the p band (a band
of its own costs ~8 µm² against 3 µm² left); a cheaper KD drive (KD swings to VDD − Vth while MD's channel
vanishes at ~0.3 V). The full `chimla check` (every row, MC offset at every corner) was not run here.
