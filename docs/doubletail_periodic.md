# Double tail in periodic operation (issue 13)

Measured on a scratch 4-strobe deck outside the repo: the bench harness of `bench_base.cir.j2` (`harness.deck`,
CLK at 10 ns period, the 50 fF ML re-precharged in every reset and floated 100 ps before each CLK rise, 2 fF
loads), nominal (no mismatch). Strobe 0 is the first after idle (from the DC operating point), strobe 3 the steady
state (every state node repeated within 2 mV between strobes 2 and 3 in every run below). Trip point: the ΔVin
at which the decision of that strobe flips, from a grid (−20, −12, −7, −5, −2.5, 0, 2.5, 5, 7, 12, 20 mV) refined
in 0.5 mV steps inside the bracket (±0.25 mV; a bracket 5–8 mV wide is refined in sixths, ±0.4–0.7 mV). CLK-Q,
energy (`harness.energy`: VDD plus the clock pin's charge drawn from VDD, one period from the edge) and kick (peak
|ΔV| of the floating ML in evaluation) are the worse of ±5 mV. Corners: tt/27/1.8, ss/125/1.62, ff/−40/1.98.

## Why: TAIL and the latch sources floated in reset

In reset M3 is off and the pair, gates at ~0.8 V and drains held at VDD by M4/M5, is the only path that charges
TAIL: in weak inversion, so it reaches 0.594 V only after a long idle and 0.289 V after a 5 ns reset (tt). The
latch PMOS sources SPP/SPN, where the late compensator MDP sits, float too: M6/M7 are off (Di at VDD), the outputs
are held at 0 by M10/M11 and SPP discharges through the latch PMOS into them, again only in weak inversion (0.386
V before the first strobe, 0.655 V in steady state). KD is CLK through MKR and is 0 in every reset (defined).

| old cell (schematic / extracted) | trip 0 / 3 mV | CLK-Q 0 / 3 ns | energy 0 / 3 fJ | kick 0 / 3 mV | TAIL before 0 / 3 V | SPP before 0 / 3 V |
|---|---|---|---|---|---|---|
| sch tt | +0.38 / **−6.12** | 0.591 / 0.661 | 97.0 / 98.8 | 8.0 / 8.2 | 0.594 / 0.289 | 0.386 / 0.655 |
| sch ss | +4.12 / −1.88 | 0.921 / 0.780 | 89.7 / 88.0 | 11.3 / 9.5 | 0.617 / 0.348 | 0.407 / 0.550 |
| sch ff | −2.88 / **−8.12** | 0.522 / 0.491 | 112.0 / 111.4 | 13.1 / 12.8 | 0.489 / 0.250 | 0.415 / 0.701 |
| ext tt | −0.75 / **−7.42** | 1.151 / 1.150 | 158.1 / 157.2 | 13.1 / 13.8 | 0.594 / 0.279 | 0.386 / 0.702 |
| ext ss | +1.25 / **−5.25** | 1.412 / **1.691** | 137.6 / 140.0 | 9.6 / 12.1 | 0.609 / 0.335 | 0.407 / 0.604 |
| ext ff | −3.25 / **−9.08** | 1.056 / 0.944 | 188.6 / 183.6 | 18.0 / 19.0 | 0.489 / 0.242 | 0.415 / 0.741 |

In steady state a −5 mV input is decided as a match at tt and ff (both views) and at ss extracted.

## Candidates for the reset (schematic, before any re-trim)

| candidate | TAIL / SPP before strobe 0 and 3 | trip tt / ss / ff (0 = 3) | kick tt / ss / ff | energy tt / ss / ff | CLK-Q tt / ss / ff |
|---|---|---|---|---|---|
| A: MRT (pfet 0.42/0.15, gate CLK) TAIL→VDD | VDD / SPP 0.386 → 0.655 (still floating) | +12.7→+14.0 / +14 / +14 | 19.5 / 18.8 / 19.2 | 111.8 / 100.3 / 126.7 | 0.585 / 0.736 / 0.483 |
| **B: A + MSR1/2 (nfet 0.42/0.15, gate TAIL) SPP/SPN→VSS** | VDD / 0 V, identical | +14 / +14 / +14 | 18.1 / 17.7 / 17.9 | 122.1 / 108.8 / 138.2 | 0.605 / 0.767 / 0.497 |
| C: A + MSR gated by its own Di (nfet 0.42/1.0) | VDD / 0 V | > +12 everywhere | 17.9 / 17.4 / 17.8 | 141.4 / 124.2 / 167.9 | 0.862 / 1.018 / 0.773 |
| A without MDP (SPP then not a compensator node) | VDD / floating | +14 / +14 / +15.3 | 36.9 / 36.0 / 38.9 | 103.4 / 92.6 / 116.4 | 0.573 / 0.719 / 0.476 |

- MRT to VDD turns the pair fully off and draws no static current (Di are at VDD through M4/M5, so the pair has no
  V_DS); strobe 0 and strobe 3 agree. Its cost is the one of the StrongARM (commit 737c556, `docs/strongarm_periodic.md` on h-sa):
  Ctail·VDD² (+15 fJ at ff) and TAIL's VDD fall at the edge through the pair's source overlap (Cov·W·VDD = 1.24 fC,
  ~21 mV on the floating ML): trip +14 mV before re-trim.
- TAIL fixed, SPP still floated (A: 0.386 / 0.655 V): the bracket moved (+12.7 → +14 mV at tt). MSR on TAIL (B)
  holds SPP/SPN at VSS while TAIL is high and lets go as TAIL falls, ~100 ps before Di turn M6/M7 on: no crowbar,
  +10 fJ (SPP now swings from 0, not from ~|Vthp|). Gated by the own Di instead (C), the reset NMOS fights M6/M7
  while Di fall: +30 fJ and +0.25 ns. A defined SPP at VDD is not possible without a static path (latch PMOS →
  output → M10 to VSS in reset).
- Dropping MDP (and so the SPP dependence) leaves the late triode charge uncompensated: 37–39 mV of kick; with MD
  re-trimmed (2.2/0.9: trip −19 mV at tt; 2.2/0.5 with MKR 0.42/1.0: +7.4 / +5.3 mV, kick 22 / 24 mV) no setting was
  found inside both rows. So MDP stays and SPP/SPN get MSR: B.

## Re-trim of the compensator (on B, schematic; first strobe = steady strobe in every row)

| change on B | trip tt / ss / ff mV | kick tt / ss / ff mV | energy tt / ss / ff fJ | note |
|---|---|---|---|---|
| MDC 0.7/0.15 on CLK | +1.25 / +2.75 / +1.25 | 19.8 / 15.5 / **25.3** | 131 / 118 / 148 | returns at the CLK edge, ~40 ps before TAIL falls: +20 mV peak |
| MDC 1.4/0.15 | −9.9 / −8.3 / −11.6 | 31.9 / 26.7 / 38.3 | 138 / 124 / 154 | |
| MDC 0.42/0.5 | +0.75 / – / +1.75 | 20.5 / – / 25.6 | 130 / – / 147 | same early peak |
| MDC 0.42/1.0 | −6.75 / – / −5.25 | 28.6 / – / 33.0 | 133 / – / 153 | |
| MDC 0.42/1.0, MD 1.0/0.5 | +2.25 / – / +4.25 | 28.3 / – / 31.4 | 128 / – / 146 | |
| MD 1.5/0.9 | −4.75 / – / −3.75 | 10.1 / – / 17.0 | 132 / – / 148 | no MDC: KD returns with TAIL's fall |
| MD 2.2/0.5 | +1.75 / **+5.75** / +1.25 | 8.9 / 12.2 / 14.8 | 131 / 119 / 148 | KD (MKR 0.42/0.6) too slow at ss |
| MD 2.0/0.7, MKR 0.42/0.3 | −10.75 / – / −9.1 | 20.4 / – / 30.5 | 130 / – / 147 | |
| MD 2.0/0.5, MKR 0.42/0.4 | +2.75 / +2.75 / +3.25 | 13.4 / 8.7 / **21.1** | 128 / 115 / 146 | ff: KD rises before TAIL falls, +21 mV 40 ps after the edge |
| T2: MD 2.2/0.5, MKR 0.42/0.4, MKS 0.42/0.15 (gate TAIL) | −0.25 / +1.25 / +0.25 | 10.1 / 8.2 / 14.5 | 134 / 120 / 154 | extracted (layout below): trip +0.25 / −0.75 / +1.75, **CLK-Q at ss 1.564 ns**, energy 237 / 203 / 280 fJ |
| T2 with MD 1.5/0.7 | +2.25 / +2.25 / +4.25 | 10.5 / 7.9 / 14.8 | 132 / 117 / 153 | |
| T2 + M3 1.0/0.15 | +3.25 / **+8.25** / +2.75 | 9.6 / 15.8 / 12.4 | 137 / 121 / 156 | CLK-Q −30..−80 ps, ss trip off |
| T2 + M3 1.0/0.15, MD 2.4/0.5, MKR 0.42/0.3 | −1.75 / +0.75 / −2.25 | 11.5 / 9.7 / 15.8 | 138 / 123 / 158 | CLK-Q 0.579 / 0.721 / 0.474 ns |
| T2 + M3 1.0/0.15, MD 2.3/0.5, MKR 0.42/0.3 | −0.25 / +2.25 / −0.75 | 11.4 / 10.1 / 15.6 | 137 / 122 / 156 | extracted: trip −0.25 / +0.25 / +0.25, CLK-Q 1.06 / 1.33 / 0.89 ns, **kick 21.1 mV at ff** (+20 mV 40 ps after the edge: KD lifted ~0.1 V through MKS) |
| same + MKS 0.84/0.15 | +0.25 / +3.25 / −0.25 | 9.0 / 12.2 / 11.3 | 142 / 126 / 163 | the wider MKS holds KD through the edge |
| **final: M3 1.0/0.15, MKR 0.42/0.3, MD 2.4/0.5, MKS 0.84/0.15 (2 fingers)** | **−1.25 / +1.75 / −1.75** | **9.5 / 11.4 / 12.3** | 142 / 126 / 164 | CLK-Q 0.572 / 0.745 / 0.472 ns |

- An MDC on CLK (the StrongARM's answer) returns its charge while CLK crosses ~0.3 V, ahead of TAIL's fall through
  the pair overlap: the trip centres but the kick peaks at +20–25 mV right after the edge. MD on KD returns in
  step with TAIL's fall, so the double tail takes it from a wider MD instead (2.4/0.5, ratio 0.873).
- MKS (KD → VSS, gate TAIL), as in the StrongARM: with KD free it rose ahead of TAIL's fall at ff (+21 mV peak
  40 ps after the edge); MKS holds it until TAIL falls. TAIL is VDD in reset, so it also resets KD. At 0.42 wide
  the faster MKR still lifted KD by ~0.1 V through the edge (MD's channel is a ~10 fF capacitor to KD: ~1 fC, the
  +20 mV peak at ff extracted); at 0.84 (two 0.42 fingers, so the latch band keeps its height) it holds.
- M3 0.7/0.2 → 1.0/0.15: TAIL now falls by VDD before the pair conducts; the faster switch gives back the extracted
  CLK-Q at ss (1.564 → 1.33 ns) and moves the trip positive at ss, which MKR 0.42/0.6 → 0.3 (KD faster, most
  effective at ss) and MD 2.2 → 2.4 return.
- Sensitivities (schematic): MD +0.1 µm moves the trip −1.5 mV at every corner; MKR L 0.6 → 0.4 −4 mV at ss, ~0 at
  tt/ff; M3 0.7/0.2 → 1.0/0.15 +3.5 / +7 / +2.5 mV; MKS 0.42 → 0.84 +0.5 / +1 / +0.5 mV.

## The cell now

Devices added: **MRT** pfet 0.42/0.15 (TAIL → VDD, gate CLK), **MSR1/MSR2** nfet 0.42/0.15 (SPP/SPN → VSS, gate
TAIL), **MKS** nfet 0.84/0.15 as 2 fingers (KD → VSS, gate TAIL). Changed: **MD** 1.5/0.5 → 2.4/0.5 (MD_RATIO
0.545 → 0.873), **MKR** 0.42/0.6 → 0.42/0.3, **M3** 0.7/0.2 → 1.0/0.15. MDP 1.0/0.8 and the rest unchanged. `sizes/doubletail.yaml` from
`chimla size` (sizing.py: DT_EXTRA, the TAIL overlap in the kick balance, the TAIL and SPP swing in the energy).

Layout (floorplan.py): MRT is the centre of the PMOS band right above M3 (TAIL straight up the axis), MSR1/MSR2
the inner pair of the latch NMOS band (next to the latch, between the two SP bands), MKS the right single of that
band (MKR stays left), and that band has no taps of its own (its bodies reach VSS through the taps of the bands
around it: the taps were the two columns that set the width once MSR came in). Area 114.7 µm² (old 113.7);
KLayout DRC 0, Magic DRC 0, netgen unique match. Layouts tried: MRT a single of the PMOS band and MSR outer
(123.7 µm², 29 columns); with MKS as a second left single 149.4 µm²; MRT on the axis 122.6 µm²; band taps off
114.7 µm² with MSR outer (T2 extracted: trip −0.25/−1.25/+1.25 mV, CLK-Q 1.30/1.64/1.11 ns, energy 253/215/300 fJ,
TAIL wiring 6.87 fF); MSR inner (T2: TAIL 6.38, CLK 5.44, KD 4.78 fF; 237/203/280 fJ); T2 without MKS (kick at ff
24.9 mV extracted); MKS 0.84/0.15 in one finger made the latch band one row taller (120.2 µm²), in two 114.7 µm².
Final cell's extracted wiring: TAIL 7.21, CLK 6.10, KD 4.74, DIN/DIP 2.62/2.77, SPP/SPN 2.30/2.38, OUTP/OUTN
3.03/3.13 fF (old cell: TAIL 1.88, CLK 4.18, KD 3.40).

## Figures (nominal, strobe 0 / strobe 3)

| view, corner | trip mV | CLK-Q ns | energy fJ | kick mV |
|---|---|---|---|---|
| schematic tt/27/1.8 | −1.25 / −1.25 | 0.572 / 0.572 | 142.3 / 142.2 | 9.5 / 9.5 |
| schematic ss/125/1.62 | +1.75 / +1.75 | 0.745 / 0.745 | 125.8 / 125.8 | 11.4 / 11.4 |
| schematic ff/−40/1.98 | −1.75 / −1.75 | 0.472 / 0.472 | 163.5 / 163.5 | 12.3 / 12.3 |
| extracted tt/27/1.8 | −1.25 / −1.25 | 1.097 / 1.097 | **251.1 / 251.0** | 14.7 / 14.6 |
| extracted ss/125/1.62 | −0.75 / −0.75 | 1.359 / 1.359 | **213.4 / 213.3** | 11.7 / 11.7 |
| extracted ff/−40/1.98 | −1.25 / −1.25 | 0.914 / 0.914 | **295.3 / 295.2** | 17.7 / 17.6 |

The project's benches agree (`chimla bench decide|energy|kickback --corner short`, both views: the same CLK-Q,
energy and kick to the digit; every ±5 mV decision right in both modes). `tests/test_periodic.py` and
`tests/test_decide.py -k doubletail`: 4 passed.

The cell is history-independent: every node's pre-strobe voltage is the same before strobe 0 and strobe 3 (TAIL
VDD, SPP/SPN 0, KD 0, Di VDD), and every figure of the two strobes agrees within 0.1 fJ / 0.1 mV. The trip point
is inside ±1.75 mV at every short corner in both views, the kick ≤ 17.7 mV at ±5 mV (22.7 mV at ±100 mV, ff
extracted: the row is taken at ±5 mV), CLK-Q ≤ 1.36 ns.

## What is not met

- **Energy after extraction: 251 / 213 / 295 fJ** (tt / ss / ff, ±5 mV; up to 310 fJ over ΔVin at ff) against 200
  (old cell 158 / 140 / 189). Charge per strobe at ff, +5 mV, steady (fC; VDD + the clock pin), old → new
  extracted: CLK edge 0–0.1 ns 20.7 → 35.3; 0.1–0.3 ns 2.9 → 7.4 (KD charged through MKR into the wider MD, MKS
  holding KD while TAIL falls); evaluation 0.3–2 ns 28 → 35 (SPP/SPN now rise from 0); reset 5–10 ns 41 → 74
  (TAIL recharged from VDD: ~14 fF with 7.2 fF of wiring). The schematic rose 112 → 164 fJ at ff (TAIL +15, SPP
  reset +10, compensator and M3 +27), the extraction adds 132 fJ (77 before). The TAIL reset alone is ~55 fJ at ff
  after extraction; there is no 95 fJ in the rest of the cell to pay for it and the compensator. What would cut
  most: a short TAIL (it now runs from M3 up through the PMOS band to MSR and MKS in the latch band; MKS sits at the
  far right of that band, so KD also runs across the cell), a smaller TAIL junction (the pair's sources merged with
  M3's drain on the axis), SPP/SPN reset not to 0, and less KD swing for the same returned charge. None was
  reached in this session.
- Not re-run in this session: VCM, margin, and the larger-sample MC (the figures of docs/doubletail_extracted.md
  are for the old cell). Quick checks of the final cell (`chimla bench ... --corner short`, seed 1): offset
  (10 runs, worse of first and steady) schematic 3.82 / 5.39 / 3.82 mV (μ +0.55 / +3.77 / −0.14), extracted 5.94 /
  6.42 / 5.70 mV (μ −2.89 / −2.44 / −2.73); noise (schematic, short form) 0.623 / 0.771 / 0.430 mV rms.

## Round 2: energy

This round supersedes "The cell now", the figures table and "What is not met" above (they describe the round-1
cell, commit 917a1f4). Task: extracted energy below 200 fJ at the three short corners with first strobe = steady
state, |trip| ≤ ~2.5 mV, kick ≤ 20 mV, CLK-Q ≤ 1.5 ns, area ≤ 120 µm², DRC 0 / LVS match, both views.
**Not reached: the best cell found is 216.9 / 185.0 / 254.7 fJ extracted (tt / ss / ff; round 1: 251 / 213 / 295)**;
it meets every other row in both views and is the committed cell (commit 411e49e, comments be0c689).

Same scratch 4-strobe bench as above (nominal, ±5 mV, trip from the grid plus 0.5 mV steps; "a(b)" = first
strobe a, steady b where they differ). Extracted rows: `chimla layout --topology doubletail --signoff` of that
sizing, then the bench on its PEX netlist. Wiring C is the PEX node capacitance summed per net
(`chimla.layout.pex.node_caps`; on this measure round 1 had TAIL 7.62, CLK 6.09, KD 3.86 fF).

### Schematic candidates (energy fJ, kick mV, trip mV; tt / ss / ff)

| candidate | trip | kick | energy | CLK-Q ns | note |
|---|---|---|---|---|---|
| round 1 (MSR, MKS 0.84 ×2, MD 2.4/0.5, M6 1.0, MDP 1.0/0.8, MKR 0.42/0.3) | −1.25 / +1.75 / −1.75 | 9.5 / 11.4 / 12.3 | 142.3 / 125.8 / 163.5 | 0.572 / 0.745 / 0.472 | |
| **no MSR** (SPP/SPN float in reset) | −1.25 / +2.25 / −1.75 | 9.4 / 12.5 / 12.2 | 131.5 / 117.1 / 151.4 | 0.557 / 0.742 / 0.461 | SPP before strobe 0/3: 0.386/0.655, 0.407/0.549, 0.415/0.700 V; trip, kick, energy of the two strobes equal (≤ 4 ps CLK-Q) |
| no MSR, MKS 0.42 total | −1.75 / +1.25 / −2.25 | 11.1 / 10.8 / 15.1 | 127.4 / 113.9 / 145.7 | | ff kick +3 mV (round 1: 21.1 mV extracted at 0.42) |
| no MSR, M3 0.7/0.15 | −3.75 / −2.75 / −3.25 | 9.9 / 10.1 / 12.7 | 131.0 / 115.1 / 150.6 | 0.682 / 0.836 / 0.531 | −0.5..−2 fJ for +0.1 ns and −2.5 mV |
| no MSR, no MKS | −2.75 / +0.25(+0.75) / −2.75 | 14.0 / 9.0 / **20.5** | 122.8 / 110.6 / 138.7 | | MKS still needed at ff |
| no MSR, no MKS, MKR 0.42/0.45 | +1.25 / **+8.25** / −0.75 | 9.3 / 16.5 / 14.7 | 123.1 / 111.2 / 138.3 | | −5 mV decided as match at ss |
| no MSR, no MKS, MKR 0.42/0.6 | +4.25 / **+12.7** / +1.25 | 13.5 / 20.0 / 10.9 | 125.8 / 110.8 / 140.0 | | |
| L2 (no MSR, MKS 2×0.42) + MD 1.2/1.0 | +0.75 / +1.25 / +2.25 | 10.3 / 10.5 / 12.8 | 125.6 / 111.3 / 145.8 | | same gate area, half the KD junction/overlap |
| + MD 1.6/0.75 | −0.25 / +1.25(+1.75) / +0.75 | 9.9 / 11.3 / 12.6 | 127.4 / 113.3 / 147.1 | | |
| + MD 1.3/1.0 | −2.25 / −1.25 / −1.25(−0.75) | 10.4 / 9.8 / 13.2 | 127.5 / 112.5 / 146.2 | | MD +0.1 µm at L 1.0: −3 mV |
| + MDP 0.7/0.8 | −1.25 / +2.25 / −1.75 | 9.5 / 12.6 / 12.2 | 129.6 / 115.3 / 149.1 | | |
| + MDP 0.42/0.8 | −1.25 / +2.25(+2.75) / −1.75 | 9.5 / 12.7 / 12.3 | 127.3 / 113.2 / 146.4 | | |
| + no MDP | −1.25 / +2.75 / −1.75 | 16.7 / 14.8 / 18.6 | 123.0 / 109.5 / 141.2 | | late kick back (+5..+6 mV) |
| + M6 0.7/0.15 | −0.75 / +2.75 / −1.75(−1.25) | 9.5 / 12.4 / 12.2 | 128.5 / 114.7 / 147.6 | 0.566 / 0.788 / 0.458 | |
| + MD 1.2/1.0, MDP 0.7/0.8, M6 0.7 | +0.75 / +1.75 / +2.25 | 15.3 / 12.0 / 15.2 | 120.4 / 106.7 / 139.1 | | |
| + MD 1.2/1.0, MDP 0.42/0.8 | +0.75 / +1.25 / +2.25 | 14.8 / 13.5 / 15.2 | 121.2 / 107.1 / 140.5 | | |
| + MD 1.3/1.0, MDP 0.42/0.8 | −2.75(−2.25) / −1.25 / −1.25(−0.75) | 10.7 / 10.0 / 13.3 | 123.0 / 108.2 / 140.7 | | |
| + MD 1.3/1.0, MDP 0.7/0.8 | −2.25 / −1.25 / −1.25(−0.75) | 10.4 / 9.9 / 13.3 | 125.3 / 110.4 / 143.4 | | |
| X4: M6 0.7, MDP 0.7/0.8 (MD 2.4, MKR 0.3) | −2.25 / −0.25 / −2.25 | 11.4 / 8.6 / 14.4 | 126.7 / 111.4 / 145.6 | 0.585 / 0.722 / 0.466 | |
| X8: M6 0.7, MDP 0.7/0.6, MD 2.2, MKR 0.3 | +2.25 / **+4.75** / +1.75 | 15.1 / 13.2 / 13.2 | 124.6 / 118.4 / 142.7 | ss 1.08(**1.477**) | fine extracted (below), not on the schematic |
| X8 with MD 2.3 | +0.75 / **+3.75** / +0.25 | 12.6 / 12.9 / 12.0 | 124.9 / 111.9 / 142.7 | | |
| X8 with MD 2.2, MKR 0.42/0.2 | +1.25 / +2.25(+2.75) / +1.25 | 14.8 / 13.2 / 14.0 | 123.9 / 109.8 / 142.5 | | |
| X8 with MD 2.25, MKR 0.42/0.2 | +0.25 / +1.75 / +0.25 | 13.5 / 12.0 / 14.1 | 124.1 / 110.0 / 142.5 | | |
| X8 with MD 2.3, MKR 0.42/0.2 (F3) | −0.75 / +1.25 / −0.75 | 12.3 / 10.9 / 14.2 | 124.5 / 110.3 / 142.9 | 0.557 / 0.736 / 0.446 | |
| **final (F8): M6 0.7, MDP 0.7/0.6, MD 2.3/0.5, MKR 0.42/0.25** | −0.75 / +1.25 / −0.75(−0.25) | 12.1 / 10.6 / 13.4 | 124.7 / 110.8 / 142.9 | 0.556 / 0.742 / 0.445 | |

### Extracted candidates (layout, wiring, energy)

| candidate | area µm² | wiring TAIL / CLK / KD fF | trip | CLK-Q ns | energy fJ | kick mV |
|---|---|---|---|---|---|---|
| round 1 | 114.7 | 7.62 / 6.09 / 3.86 | −1.25 / −0.75 / −1.25 | 1.097 / 1.359 / 0.914 | 251.1 / 213.4 / 295.3 | 14.7 / 11.7 / 17.7 |
| L1: no MSR, MKS (2 fingers) a single of the input band | 140.5 (33 columns) | – | – | – | – | – |
| **L2: no MSR, MKS as a mirrored pair 2×0.42 in MSR's slots beside the latch** | 114.7 | 5.14 / 6.01 / 4.65 | −1.75(−1.25) / −0.75(−0.25) / −1.75(−1.25) | 1.100 / 1.335 / 0.920 | 230.0 / 195.5 / 271.3 | 13.8 / 11.2 / 16.6 |
| L3: L2 with the pair next to M3, MD outside (TAIL short) | 114.7 | 4.31 / 5.43 / 5.64 | **−5.75 / −5.75 / −4.75** | 1.244 / **1.632** / 1.173 | 219.4 / 188.2 / 267.7 | 12.8 / 10.3 / 15.6 |
| L2, router beside/cross cost 4/5, 2/2, 0/0 (were 8/10) | 116.1 / 114.7 / 118.8 | 7.03 / 6.05; 5.21 / 5.55; 9.75 / 5.82 | not simulated (≤ 1 fF less in total at best) | | | |
| L2, PMOS band at the bottom (MRT under M3, input band above) | 120.0 | 6.56 / 6.98 / 5.07 (SPP/SPN 3.57) | not simulated (more wiring) | | | |
| X1: MD 1.2/1.0, MDP 0.42/0.8 | 132.6 | 8.31 / 5.29 / 4.41 | +4.75 / +3.25 / **+6.75** | 1.430 / 1.465 / 0.939 | 231.7 / 192.5 / 268.0 | 17.2 / 14.1 / 19.4 |
| X2: MDP 0.42/0.8 | 132.6 | 5.56 / 5.52 / 5.09 | +2.25 / +4.25 / +1.25 | 1.046 / **1.578** / 0.845 | 220.3 / 190.9 / 258.5 | 14.3 / 11.7 / 17.1 |
| X3: MDP 0.42/0.8, M6 0.7 | 126.3 | 5.02 / 6.18 / 4.94 | −1.25(−1.75) / +0.25 / −1.75 | 1.089 / 1.338 / 0.902 | 217.8 / 185.7 / 255.8 | 14.6 / 12.1 / 17.3 |
| X4: M6 0.7, MDP 0.7/0.8 (MDP shares M6's drain again) | 109.3 | 5.29 / 5.91 / 5.17 | −0.75(−0.25) / +0.75(+1.25) / −0.75(−0.25) | 1.072 / 1.370 / 0.880 | 221.8 / 188.9 / 260.7 | 13.7 / 13.3 / 16.5 |
| X5: MDP 1.0/0.4 | 105.8 | 5.30 / 6.42 / 5.14 | −3.25 / −1.75 / −3.25 | 1.118 / 1.347 / 0.925 | 226.9 / 192.3 / 267.7 | 15.2 / 12.5 / 18.0 |
| X6: M6 0.5, MDP 0.5/0.8 | 109.3 | 5.29 / 5.91 / 5.17 | −0.25 / +1.25 / −0.25(+0.25) | 1.131 / **1.487** / 0.918 | 217.9 / 186.0 / 255.5 | 13.7 / 13.2 / 16.5 |
| X7: M6 0.7, MDP 0.7/0.6 | 100.8 | 5.00 / 6.10 / 4.72 | −3.25 / −2.25 / −2.75 | 1.161 / 1.432 / 0.935 | 218.5 / 185.8 / 256.7 | 15.0 / 12.4 / 17.8 |
| X8: X7 + MD 2.2/0.5 | 100.8 | 5.00 / 6.10 / 4.61 | +0.25(+0.75) / +0.75(+1.25) / +0.75(+1.25) | 1.056 / 1.373 / 0.877 | 214.1 / 182.8 / 252.0 | 14.6 / 12.3 / 17.3 |
| X8b: X8, PMOS band M4/M5 inner (CLK short) | 117.8 | 5.44 / 3.70 / 4.80 (DIN/DIP 3.93/3.90) | **+5.75** (tt) | 1.395 | 228.5 (tt) | 15.5 |
| X9: MDP 0.7/0.5, MD 2.0 | 100.8 | 4.99 / 6.10 / 4.60 | +4.25 / +4.25 / +4.75 | 1.235 / **1.638** / 1.281 | 215.4 / 183.9 / 267.3 | 19.3 / 17.2 / 20.4 |
| X10: X7 + MD 2.2/0.4 | 100.8 | 4.99 / 6.10 / 4.58 | **+7.42 / +8.25 / +7.42** | | 215.2 / 182.4 / 254.1 | |
| X11: X8 + MKR 0.42/0.4 | 100.8 | 5.00 / 6.10 / 4.61 | +2.75 / +4.75 / +2.75 | 1.118 / **2.466** / 0.907 | 214.3 / 194.7 / 252.0 | 15.1 / 16.5 / 15.2 |
| F3: X8 + MD 2.3, MKR 0.42/0.2 | 100.8 | 5.00 / 6.10 / 4.62 | −1.75 / −2.25(−1.75) / −1.25(−0.75) | 1.112 / 1.432 / 0.900 | 216.6 / 184.5 / 254.6 | 16.7 / 13.7 / 19.6 |
| **F8 (final): X8 + MD 2.3, MKR 0.42/0.25** | **100.8** | 5.00 / 6.10 / 4.62 | −2.25(−1.75) / −2.25(−1.75) / −1.25(−0.75) | 1.115 / 1.436 / 0.901 | **216.9 / 185.0 / 254.7** | 16.0 / 13.3 / 18.8 |
| G1: F8 with MKS1/MKS2 in the input band beside M3 | 125.3 | 5.61 / 5.62 / 4.46 | **+5.75 / +6.25 / +6.25** | 1.334 / **1.630** / 1.059 | 229.0 / 194.2 / 269.1 | 15.4 / 12.7 / 18.2 |

Charge per strobe at ff/−40/1.98, +5 mV, steady (VDD + clock pin, fC), windows after the CLK edge 0–0.1 / 0.1–0.3 /
0.3–2 / 2–5 / reset 5–10 ns: L2 28.8 / 8.6 / 30.8 / 0.4 / 65.9; final 28.8 / 7.4 / 27.3 / 0.3 / 62.8.

### What each option gave

1. **TAIL inside the input band / MSR.** MSR dropped: SPP/SPN float again in reset (0.36–0.42 V before the first
   strobe after idle, 0.55–0.73 V in steady state), but with MKS and the re-trimmed MD the trip no longer follows
   them: first and steady agree to one 0.5 mV step in every row, kick to 0.2 mV, energy to 1 fJ, CLK-Q to ≤ 20 ps
   (extracted) — the steady state is reached (settle 0.0 mV) and `tests/test_periodic.py` passes. Reset of TAIL
   (VDD) and KD (VSS) stays defined. Schematic −11 / −9 / −12 fJ; no MSR gates on TAIL. MKS cannot follow: without
   it the ff kick is 20.5 mV on the schematic, and a longer MKR instead moves the ss trip +8..+13 mV. A local gate
   for MKS was not found (Di fall too late: the MKR/MKS fight would last the whole pre-amp discharge). MKS moved as
   a mirrored pair into MSR's old slots beside the latch (TAIL climbs the axis from MRT and ends there): TAIL wiring
   7.6 → 5.1 fF, −21 / −18 / −24 fJ extracted (L2). In the input band (L1, G1) the cell widens to 125–140 µm² and
   the trip moves +6 mV.
2. **Pair beside M3 (TAIL short).** The generator merges diffusion only between abutting devices of one width
   (as M6/MDP); with the pair next to M3 and MD outside (L3) TAIL wiring is 4.3 fF but DIN/DIP run beside the
   INP/INN-gated MD: trip −5.75 mV (a −5 mV input decided as a match) and CLK-Q 1.63 ns at ss, for −4..−11 fJ.
3. **Less KD swing.** KD rises to VDD − Vth (1.23 V at ff) through MKR though MD's channel is gone by ~0.35 V; no
   node of the cell can drive MKR's gate lower, so only KD's capacitance was cut: MD long and narrow (1.2/1.0,
   −6 fJ schematic) widens the cell (132.6 µm²) and moves the extracted trip +7 mV; MD shorter (2.2/0.4) +7 mV.
   MD smaller only with the latch-source compensator smaller too (below).
4. **Smaller M3/MRT.** MRT is minimum; M3 0.7/0.15 saves 0.5–2 fJ for +0.1 ns and −2.5 mV: not taken.
5. **Smaller latch-source stage** (found on the way): MDP gates are ~7 fF per side at 1.0/0.8 and SPP/SPN swing
   ~1.3 V. M6 0.7/0.15 with MDP 0.7/0.6 keeps one width for the two, so MDP still shares M6's drain diffusion (at
   MDP 0.42 beside M6 1.0 the sharing is lost: 126–133 µm²) and the PMOS band narrows: 100.8 µm². MD 2.3 and MKR
   0.42/0.25 re-centre the trip in both views (MKR 0.3 left the schematic ss trip at +3.75..+4.75 mV). Smaller still
   (M6 0.5: CLK-Q at ss 1.487 ns; MDP L 0.5 with MD 2.0: +4 mV and 1.64 ns) gives nothing more.

### The cell now (round 2)

Devices against round 1: **MSR1/MSR2 removed** (template keeps them optional, `d.MSR`); **MKS** two mirrored
nfet 0.42/0.15 halves (MKS1/MKS2, KD → VSS, gate TAIL) beside the latch; **M6/M7** 1.0 → 0.7/0.15; **MDP** 1.0/0.8
→ 0.7/0.6; **MD** 2.4 → 2.3/0.5 (MD_RATIO 0.836); **MKR** 0.42/0.3 → 0.42/0.25. MRT 0.42/0.15, M3 1.0/0.15 and the
rest unchanged. `sizes/doubletail.yaml` from `chimla size`. Layout: 100.8 µm² (27 × 23 grid), KLayout DRC 0, Magic
DRC 0, netgen unique match. Wiring: TAIL 5.00, CLK 6.10, KD 4.62, DIN/DIP 2.40/2.41, SPP/SPN 2.19/2.40,
OUTP/OUTN 2.91/3.18 fF.

Project benches (`chimla bench ... --corner short`, worse of first and steady):

| row | schematic tt / ss / ff | extracted tt / ss / ff |
|---|---|---|
| energy at ±5 mV (max over ΔVin) fJ | 124.7 / 110.8 / 143.0 (146.5) | **216.9 / 185.0 / 254.7** (264.9) FAIL at tt, ff |
| CLK-Q at ±5 mV ns (every decision right) | 0.556 / 0.742 / 0.445 | 1.115 / 1.436 / 0.901 |
| kick at ±5 mV mV (any ΔVin) | 12.0 / 10.6 / 13.4 (15.1) | 16.0 / 13.3 / 18.8 (19.3) |
| offset, 10 runs seed 1, mV (μ) | 5.49 / 6.50 / 5.39 (+0.39 / +2.54 / +0.59) | 5.20 / 5.56 / 4.93 (−1.05 / −0.49 / −1.02) |
| nominal trip (scratch bench) mV | −0.75 / +1.25 / −0.75(−0.25) | −2.25(−1.75) / −2.25(−1.75) / −1.25(−0.75) |

Tests: `pytest -q tests/test_periodic.py tests/test_decide.py tests/test_size.py -k doubletail`: 5 passed.

### Still not met

- **Energy after extraction: 216.9 / 185.0 / 254.7 fJ** (ss passes; tt 17 fJ and ff 55 fJ over). What is left at ff
  (fC per strobe): the reset (62.8: TAIL from 0 to VDD through MRT, its ~5 fF wiring, the pair's sources and the
  pair's triode channel charge, plus both Di from 0 to VDD), the CLK edge (28.8 + 7.4: ~6 fF of CLK wiring, the
  M3/MRT/M4/M5 gates, KD to 1.23 V through MKR), evaluation (27.3: SPP/SPN from ~0.7 V, one output). The schematic is
  143 fJ at ff, the extraction adds ~112 fJ (~33 fF of switched wiring at 1.98 V). Closing 55 fJ needs a change of
  kind, not of size: no TAIL reset to VDD (but then TAIL floats, the round-1 problem), or a KD that stops near
  0.35 V, or ~15 fF less switched wiring; none was found inside the area and trip rows in this round.
- Margins are thinner than round 1: extracted CLK-Q at ss 1.436 ns (1.359), ff kick 18.8 mV (17.7), extracted trip
  −2.25 mV at tt and ss (|trip| ≤ 1.25 before). The L2 cell (commit 238de4d: 230 / 195.5 / 271 fJ, trip ≤ 1.75 mV,
  CLK-Q ≤ 1.34 ns, kick ≤ 16.6 mV, 114.7 µm²) is the safer choice if those margins matter more than 16 fJ.
- Not re-run: VCM, margin, noise, the larger-sample MC.

## Round 3: SPP/SPN defined again

This round supersedes "The cell now (round 2)" and its figures. Why: `chimla check` found that with SPP/SPN
floating in reset the margin bench (8-cell NOR row, `chimla/benches/margin.py`) never reached its steady state. In
the one-mismatch case the ML discharges to ~0.27 V (ss), so one side's M6 never turns on and that side's SPP decays
through the latch PMOS in weak inversion: still 2.55 mV per strobe after 9 strobes (settle limit 2 mV), margin row
−inf (schematic ss/125/1.62; extracted tt and ss). SPP/SPN are also the nodes the late compensator MDP's timing
depends on (issue 13 asks for a defined reset of those), and the noise bench's pre-strobe SPP/SPN sat ~350 mV away
from the spec cycle's (noise-gap).

Change: **MSR1/MSR2 back** (nfet 0.42/0.15, SPP/SPN → VSS, gate TAIL; `DT_EXTRA["MSR"]` in sizing.py, the template
already carried `d.MSR`). Every other size unchanged from round 2 (M6 0.7/0.15, MDP 0.7/0.6, MD 2.3/0.5, MKR
0.42/0.25, MKS 2 × 0.42/0.15 mirrored, MRT 0.42/0.15, M3 1.0/0.15): the trip did not move out of ±2.5 mV, so no
re-trim. SPP/SPN are 0.000 V before the first strobe and before every later one (scratch bench, every corner, both
views); first and steady strobe agree in trip (same 0.5 mV step), CLK-Q (≤ 1 ps), energy (≤ 0.2 fJ), kick (≤ 0.1 mV).
The margin bench settles in 3 strobes (run folders `..._s3`) in both views.

Layout (floorplan.py, latch n band, pairs from the axis out): **MSR / M10 / MKS**, MKR the single on the left.
112.5 µm², KLayout DRC 0, Magic DRC 0, netgen unique match. Wiring (PEX node C): TAIL 8.36, CLK 6.00, KD 5.12,
DIN/DIP 2.83/2.70, SPP/SPN 2.11/2.08, OUTP/OUTN 3.04/3.19 fF. Orders tried (area; extracted where measured):

| latch n band order | area µm² | TAIL / CLK / KD fF | extracted trip | CLK-Q ns | energy fJ |
|---|---|---|---|---|---|
| MSR / MKS / M10 | 118.9 | 6.15 / 6.48 / 4.81 | – | – | – |
| MKS / MSR / M10 | 114.7 | 6.34 / 6.06 / 5.45 | −1.25 / −2.25 / −0.75 | 1.205 / **1.573** / 0.981 | 246.6 / 209.6 / 289.9 |
| **MSR / M10 / MKS (taken)** | **112.5** | 8.36 / 6.00 / 5.12 | −0.75 / −1.25 / −0.25 | 1.124 / 1.459 / 0.910 | 245.9 / 208.9 / 289.2 |
| M10 / MSR / MKS | 112.5 | 8.51 / 6.51 / 4.98 | – | – | – |
| MSR pair in the input band (beside M3) | 127.2 | – | – | – | – |
| MKR moved to the input band | 133.8 | – | – | – | – |

The shorter TAIL of MKS/MSR/M10 (−2 fF) buys < 1 fJ: the longer DIN/DIP, SPP/SPN and KD wiring of that order
take it back, and its ss CLK-Q fails.

### Figures (round 3 cell; tt/27/1.8, ss/125/1.62, ff/−40/1.98)

Project benches (`chimla bench ... --corner short`, worse of first and steady); nominal trip from the scratch
bench (first = steady in every row).

| row | schematic tt / ss / ff | extracted tt / ss / ff |
|---|---|---|
| nominal trip, first / steady, mV | −0.75 / +0.75 / −0.75 (first = steady) | −0.75 / −1.25 / −0.25 (first = steady) |
| CLK-Q at ±5 mV ns (every decision right) | 0.570 / 0.752 / 0.456 | 1.124 / **1.459** / 0.910 |
| energy at ±5 mV (max over ΔVin) fJ | 134.5 / 118.7 / 154.1 (157.7) | **245.9 / 208.9 / 289.2** (297.7) FAIL at every corner |
| kick at ±5 mV (any ΔVin) mV | 11.2 / 9.7 / 13.5 (14.3) | 15.9 / 13.1 / 18.6 (19.1) |
| margin (worse of first and steady; both settle) | 113.6 / 69.3 / 121.8 σ (778 / 526 / 799 mV) | 134.6 / 81.3 / 140.4 σ (773 / 497 / 799 mV) |

Round 2 for comparison: schematic energy 124.7 / 110.8 / 143.0 fJ, extracted 216.9 / 185.0 / 254.7 fJ; extracted
CLK-Q 1.115 / 1.436 / 0.901 ns; margin −inf (did not settle).

### Still not met

- **Energy: +29 / +24 / +35 fJ extracted against round 2** (schematic +10 / +8 / +11): the winning side's SPP/SPN
  now charges from 0 V instead of ~0.6–0.7 V every strobe (latch source, M6 drain, MDP gate channel and ~2.1 fF of
  wiring per side) and MSR discharges it again in reset; TAIL carries two more gates and, in the densest order,
  ~3 fF more wiring. Extracted ss is 208.9 fJ, over 200; tt and ff were already over. A defined SPP/SPN reset from
  VSS costs this charge by construction (a reset from VDD would conduct through the latch PMOS into the reset
  outputs). One energy candidate was measured (extracted, same floorplan): M6 0.6/0.15 with MDP 0.6/0.6 (SPP/SPN
  2.03/2.00 fF): trip −0.75 / −1.25 / +0.25 mV, energy 243.5 / 207.0 / 286.1 fJ (−2..−3 fJ), but CLK-Q at ss
  1.508 ns (over 1.5): not taken. Every cheaper SPP/SPN stage costs ss CLK-Q, which has 41 ps left.
- Extracted ss CLK-Q 1.459 ns: 41 ps of margin (round 2: 1.436).
- Not re-run in this round: offset MC, noise (the noise-gap figure of `chimla check`), VCM, `chimla check`.
