# Dynamic-bias double tail in periodic operation (issue 13)

Measured with the repository's periodic harness (`benches/harness.py`: CLK at 3 ns + k·10 ns, 50 % duty, the
50 fF ML re-precharged in every reset and floated 100 ps before each CLK rise, 2 fF loads; warm-up strobes until
every cell net repeats within 2 mV), nominal models, no mismatch. Trip point: `offset.systematic` (the offset
bench's bisection without mismatch, 0.2 mV step; first strobe from the DC operating point, steady state by the
in-run successive approximation). CLK-Q, energy and kick at ±5 mV from the same harness (`decide`'s deck); the
CLK-Q given is the worse of ±5 mV. "first / steady" is strobe 0 / the settled last strobe. Short corners: tt/27/1.8,
ss/125/1.62, ff/−40/1.98. Extracted = the PEX netlist of `chimla layout --topology dynbias --signoff`.

## Why the old cell depended on its history

In reset M3A is off and TAIL (the pair's sources, M3A's drain) floated; the pair, gates at ~0.8 V and drains held at
VDD by M4/M5, was the only path that charged it, in weak inversion: 0.594 V before the first strobe after idle,
0.290 V before every later one (tt). VCAP (CTAIL) is reset by M3B and was fine. The lower the tail before the
strobe, the sooner the pair takes its channel charge from the floating ML, ahead of MD's return:

| old cell, nominal | TAIL before strobe first / steady | trip first / steady | CLK-Q first / steady | kick |
|---|---|---|---|---|
| schematic tt | 0.594 / 0.290 V | +0.5 / **−5.2 mV** | 1.11 ns / **−5 mV decided +1** | 14.7 / 14.1 mV |
| schematic ss/125/1.62 | 0.618 / 0.350 V | +3.2 / −2.6 mV | 1.12 / 0.94 ns | 12.5 / 12.1 mV |
| schematic ff/−40/1.98 | 0.489 / 0.251 V | −3.4 / **−8.1 mV** | 1.20 ns / **−5 mV decided +1** | 17.1 / 16.6 mV |
| extracted tt | 0.594 / 0.280 V | −3.2 / **−9.3 mV** | 3.51 ns / wrong at −5 mV | 17.5 / 17.8 mV |
| extracted ss/125/1.62 | 0.611 / 0.337 V | −0.3 / −6.5 mV | 2.36 ns / wrong at −5 mV | 15.7 / 15.9 mV |
| extracted ff/−40/1.98 | 0.489 / 0.243 V | −7.3 / −12.2 mV | wrong at −5 mV | 19.7 / 20.2 mV |

(old extracted energy 147/148, 129/136, 159/164 fJ.) SPP/SPN (the latch PMOS sources) float too (0.37 V first,
0.60 V steady at tt), KD is CLK through the always-on MKR, i.e. 0 V in every reset.

## Candidates for the tail reset (schematic, MD 0.95/0.3 as before, no re-trim)

| reset of TAIL | TAIL before strobe first / steady (tt) | trip first / steady tt · ss · ff | CLK-Q tt · ss · ff |
|---|---|---|---|
| none (old cell) | 0.594 / 0.290 V | +0.5/−5.2 · +3.2/−2.6 · −3.4/−8.1 mV | 1.11 · 1.12 · 1.20 ns |
| to VSS in reset (NMOS on CLKB) | — | not simulated: with TAIL at 0 the pair conducts against M4/M5 all through reset (I(M1) 27 µA a side at VS = 0, `PAIR_I_UA`: ~0.5 pJ per reset) | |
| NMOS VDD→TAIL on CLKB (0.42/0.15) | 1.354 / 1.092 V | +6.9/+4.8 · +7.7/+6.0 · +5.4/+3.6 mV | 1.91 · 1.41 · 2.59 ns |
| **PMOS VDD→TAIL on CLK (MRT 0.42/0.15)** | **1.800 / 1.800 V** | **+10.3/+10.3 · +11.2/+11.2 · +9.3/+9.5 mV** | 2.55 · 1.74 · 3.70 ns |
| to VREF (INN) | — | not allowed (VREF is a shared line: the charge escapes the energy row, the kick lands on every SA) | |

The NMOS to VDD stops at VDD − Vth(body) in weak inversion again and keeps a history (0.26 V between the first and
the steady strobe, 2 mV of trip). MRT gives VDD in every reset, pair off and no static path (Di at VDD by M4/M5),
and makes strobe 0 and the steady strobe agree within the bisection step. Its costs: TAIL's 1.8 V fall through the
pair's gate–source overlap pulls the ML down (trip +10 mV), and, specific to the dynamic bias, TAIL's charge
(~4.8 fF × VDD) went through M3A onto CTAIL: VCAP started ~50 mV higher (0.104 V 100 ps after the edge against
0.054 V in the old first strobe) and the weak-inversion pair, whose current falls ~2.7× per 50 mV of tail,
integrated much more slowly (DIN 1.49 V against 0.95 V 0.8 ns after the edge; CLK-Q 2.5 ns at tt, 3.7 at ff).

## Making TAIL's charge go to VSS, then the re-trim

M3B (VCAP→VSS on CLKB) and M3A (TAIL→VCAP on CLK) both conduct while CLKB falls. A longer MCKN (the CLKB
inverter's NMOS) stretches that overlap, and a wider M3B drains TAIL's charge to VSS in it instead of onto CTAIL;
the pair starts on a grounded tail for those ~0.3 ns (a strong-inversion start, more channel charge from the ML,
which MD must return). Measured at tt with MRT and MD 1.5 (CLK-Q worse of ±5 mV):

| MCKN | M3B | CTAIL side | CLK-Q tt | energy tt |
|---|---|---|---|---|
| 0.42/0.15 | 0.5/0.15 | 6.5 | 2.53 ns | 101.9 fJ |
| 0.42/0.6 | 0.5 | 6.5 | 2.30 | 109.5 |
| 0.42/1.0 | 0.5 | 6.5 | 2.05 | 117.1 |
| 0.42/0.6 | 1.0 | 6.5 | 1.83 | 118.6 |
| 0.42/1.0 | 1.0 | 7.0 | 1.22 (ss 1.13, ff 1.32) | 126.0 |
| 0.42/1.0 | 1.0 | 6.5 (MD 2.0) | 1.30 (ss 1.18, ff 1.44) | 124.8 |
| 0.42/1.6 | 0.75 | 6.5 (MD 2.05) | 1.08 (ff 1.22) | 134 (ff 164) |

CTAIL stays at side 6.5 (MIM_SIDE_MAX; 7.0 was only faster by ~0.1 ns). MCKN 0.42/1.0 and M3B 1.2/0.15 in two
0.6 µm fingers: one 1.0 µm finger made its band a grid row taller (120.1 µm²), two 0.5 µm fingers were weaker (narrow
width: ff CLK-Q 1.63 ns), two 0.6 µm fingers fit the old band height. MCKN 1.6 was faster still but cost +25 fJ at ff
on the schematic (the overlap drains the pair's strong-inversion current).

Kick compensator, with MRT, M3B 1.2 (2 fingers), MCKN 0.42/1.0 (schematic trip tt / ss / ff, kick tt / ss / ff):

| compensator | trip mV | kick mV | CLK-Q ns (worst) |
|---|---|---|---|
| MDC 0.42/0.3, MKR 0.42/0.6, MD 2.0/0.3 | −0.1 / +2.3 / −1.7 | 15.6 / 13.1 / 18.9 | 1.30 |
| same, extracted | −2.1 / +0.9 / −3.8 | 19.2 / 16.6 / **22.7** | 3.80 / 2.37 / none at −5 mV |
| no MDC, MKR 0.45, MD 2.6 | +0.9 / +4.0 / −0.9 | 9.6 / 9.8 / 14.3 | 1.26 |
| no MDC, MKR 0.4, MD 2.7 | −1.1 / +1.9 / −2.8 | 10.8 / 7.5 / 16.0 | 1.31 |
| no MDC, MKR 0.35, MD 2.7 | −1.7 / +0.7 / −3.2 | 12.3 / 7.3 / 17.7 | 1.34 |
| no MDC, MKR 0.3, MD 2.8 | −3.6 / −1.7 / −5.2 | 14.1 / 8.5 / 19.8 | 1.42 |
| **no MDC, MKR 0.35, MD 2.6 (kept)** | **−0.3 / +1.7 / −1.9** | **12.2 / 7.3 / 17.5** | **1.30** |
| kept + MKS (KD→VSS, gate TAIL, 0.42/0.15), MKR 0.3, MD 2.5 | −0.1 / +1.7 / −1.5 | 10.4 / 7.0 / 13.3 | 1.47 |
| same, extracted | −4.2 / −2.3 / +9.5 (steady +5.0) | 13.7 / 10.7 / 16.4 | no decision at −5 mV at tt |

- MDC (on CLK) returned its overlap charge at the CLK edge, before TAIL had fallen, and set the positive kick
  peak ~40 ps after the edge (the ML 18 mV above its start at ff); without it MD alone, on KD, returns the charge
  as the pair takes it. Dropped.
- MKR sets KD's speed: shorter moves the trip more at ss than at ff (the ss-to-ff spread 4.9 mV at 0.45, 3.5 at
  0.3) and raises the ff kick. MD's width sets the level: +0.1 µm moves the trip ~−1.3 mV at every corner.
- MKS (as the StrongARM's) holds KD low until TAIL falls. It cut the kick, but after extraction TAIL falls late
  (3.65 fF of wiring up to MRT in the PMOS band) and KD with it: trip −4.2 / −2.3 / +9.5 mV, tt −5 mV undecided.
  Not kept. KD needs no reset of its own: it is CLK through MKR, 0 V in every reset.
- SPP/SPN: NMOS resets to VSS on CLKB (MSR 0.42/0.15; measured on an earlier step, MDC kept, CTAIL side 7) made
  first and steady identical to the picosecond, moved the trip +0.6 mV at every corner, made CLK-Q 50–120 ps
  shorter, and cost +10 fJ at tt, +11 at ff on the schematic, which the extracted energy (190 fJ at tt) cannot
  carry. Tried again on the kept cell (MSR 0.42/0.15 in the latch band, MCKN 0.42/0.8 and MD 2.55 to keep the
  schematic at +0.1 / +2.1 / −1.1 mV, CLK-Q ≤ 1.31 ns, 131 / 118 / 145 fJ): after extraction the latch, starting
  from SP = 0 behind a pre-amp that leaves Di high, decided on leakage and wiring: trip −7.7 / −6.9 / −34.7 mV,
  tt −5 mV undecided, 206 fJ at tt. Their float (0.37 V first, 0.60 V steady, tt) moves the trip < 0.2 mV (one
  bisection step) and CLK-Q by 10–17 ps between the first and the steady strobe: not kept (but see below: SPN's
  drift after extraction at +100 mV).

## The cell now

Devices added or changed (`sizing.py`: DB_SECOND, DB_DROP, MD_RATIO; `templates/dynbias.spice.j2`):

| device | before | now |
|---|---|---|
| MRT (new, pfet, TAIL→VDD, gate CLK) | — | 0.42/0.15 |
| M3B (VCAP→VSS, gate CLKB) | 0.5/0.15 | 1.2/0.15, nf 2 |
| MCKN (CLKB inverter NMOS) | 0.42/0.15 | 0.42/1.0 |
| MD1/MD2 (late compensator on KD) | 0.95/0.3 | 2.6/0.3 (ratio 0.945) |
| MKR (KD from CLK) | 0.42/0.6 | 0.42/0.35 |
| MDC1/MDC2 (on CLK) | 0.42/0.3 | removed |
| CTAIL | side 6.5 | side 6.5 |

Layout: MRT beside MCKP in the PMOS band (shares its VDD/CLK column), M3B centred on the axis under M3A (VCAP
short), MCKN and MKR in the same band. The extracted cell is sensitive to that band: with MKR on the axis and M3B
to the side (same area) the extracted trip was −8.3 / −6.7 / +12.4 mV (first; tt, ss, ff) against −1.1 / +1.7 /
+0.1 here. Area 114.9 µm² (was 110.2): one more grid column for MRT. KLayout DRC 0,
Magic DRC 0, netgen unique match, no property errors.

| view, corner | trip first / steady | CLK-Q first / steady (worse of ±5 mV) | energy first / steady | kick first / steady | settled |
|---|---|---|---|---|---|
| schematic tt/27/1.8 | −0.3 / −0.3 mV | 1.20 / 1.19 ns | 124.8 / 124.9 fJ | 12.2 / 12.2 mV | 3 strobes, 0.00 mV |
| schematic ss/125/1.62 | +1.7 / +1.7 mV | 1.12 / 1.12 ns | 113.6 / 113.6 fJ | 7.3 / 7.3 mV | 3 strobes, 0.00 mV |
| schematic ff/−40/1.98 | −1.9 / −1.9 mV | 1.30 / 1.28 ns | 138.7 / 138.7 fJ | 17.5 / 17.5 mV | 3 strobes, 0.00 mV |
| extracted tt/27/1.8 | −1.1 / −1.1 mV | **4.75 / 4.69 ns** | 189.9 / 190.7 fJ | 18.3 / 18.3 mV | 3 strobes, 0.17 mV |
| extracted ss/125/1.62 | +1.7 / +1.7 mV | **2.70 / 2.69 ns** | 175.3 / 175.4 fJ | 13.1 / 13.1 mV | 3 strobes, 0.00 mV |
| extracted ff/−40/1.98 | +0.1 / −0.5 mV | **no decision at ±5 mV** | 181.9 / 182.5 fJ | **23.2 / 23.2 mV** | 5 strobes, 0.00 mV |

TAIL is 1.800 / 1.620 / 1.980 V before every strobe, first and steady; VCAP 0, KD 0. First strobe and steady state
agree within the 0.2 mV bisection step (extracted ff: 0.6 mV), CLK-Q within 15 ps (SPP/SPN, above), energy within
1 fJ, kick within 0.1 mV. The trip point is inside ±2.5 mV at every short corner in both views (old steady:
−5.2/−2.6/−8.1 mV schematic, −9.3/−6.5/−12.2 extracted).

`chimla check --topology dynbias --view schematic --runs 10` (10-run MC, seed 1; the worse of first and steady):
every row passes.

| schematic, corner | noise | offset σ/μ | CLK-Q | energy | kick | margin | strobes, settle |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | 0.412 mV | 3.59 / +0.25 mV (rms 3.60, steady 3.56) | 1.20 / 1.19 ns | 125 fJ | 12.2 mV | 216 σ | 9, 0.24 mV |
| ss/125/1.62 | 0.642 mV | 4.02 / +2.58 mV (rms 4.78, steady 4.71) | 1.12 / 1.12 ns | 114 fJ | 7.25 mV | 137 σ | 3, 0.00 mV |
| ff/−40/1.98 | 0.338 mV | 3.44 / −1.31 mV (rms 3.68, steady 3.64) | 1.30 / 1.28 ns | 139 fJ | 17.5 mV | 231 σ | 3, 1.19 mV |

The check's noise-gap (how far the noise bench's 3 ns regime starts a strobe from the spec cycle's) is 299 / 197 /
306 mV, all of it SPP/SPN (0.67 V in the noise regime at tt against 0.37 first and 0.60 steady); TAIL, VCAP, KD,
DIN/DIP and CLKB are identical in all three regimes.

`chimla check --topology dynbias --view extracted --runs 10`:

| extracted, corner | noise | offset σ/μ | CLK-Q first / steady | energy first / steady | kick | margin | strobes, settle |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | inf | 4.97 / −1.15 mV (5.11) | 4.74 ns / **not settled** | 190 fJ / — | 18.3 mV / — | 0 | 9, **6.45 mV** |
| ss/125/1.62 | 0.813 mV | 5.02 / +1.89 mV (5.36) | 2.70 / 2.69 ns | 175 / 175 fJ | 13.1 mV | 107 σ | 9, 0.01 mV |
| ff/−40/1.98 | inf | 4.87 / +0.06 mV (4.87) | no decision | 182 / 183 fJ | 23.2 mV | 0 | 5, 1.80 mV |

The tt steady column is empty because one case of the sweep never settled: at +100 mV the losing side's latch
source SPN, floating in reset, still moved 6.45 mV a strobe after 9 strobes (0.567 V), every other case and node
settled to 0.00–0.43 mV. It moves no decision (the ±5 mV figures above settle in 3 strobes), but the bench's rule
makes the row inf. The MSR reset that would define SPN broke the extracted decision (above).

## What is not met

- **Extracted CLK-Q** (known, issue 18, spec/unmet.yaml): 4.7 ns at tt (old 3.5 first / 2.2 steady with wrong
  decisions), 2.7 at ss, no decision within the evaluation at ff. The reset makes it worse at tt: the extracted
  TAIL carries 6.3 fF of wiring and coupling (2.2 before; it now runs from the input band to MRT in the PMOS
  band), and the Di wiring is less even (DIN 2.39 / DIP 3.17 fF against 2.43 / 2.57; KD 3.96 against 2.77).
  Next step: MRT next to the tail (an n-well island in the input band) so that TAIL stays short.
- **Extracted tt steady state not reached at +100 mV** (SPN, above): the extracted tt energy/kick/delay rows
  are inf in `chimla check` although every ±5 mV figure is settled and first = steady.
- **Extracted kick at ff/−40/1.98: 23.2 mV** (limit 20; old 20.2 steady). It is measured over an evaluation that
  never decides; its peak is the positive overshoot 40 ps after the CLK edge (MD's return via KD and the Di bump
  through the pair's Cgd, before the late extracted TAIL has fallen). MKS brought it to 16.4 mV but broke the
  extracted trip (above).
- **Planted fault 'Ctail cut to a third' no longer fails the noise row** (tests/test_noise.py): measured with the
  same call as the test, tt, short form: all 252 strobes unresolved 1.4 ns after CLK, re-run at a 7.5 ns period,
  σ 0.47 mV (nominal 0.51 mV), passes. The grounded-tail start (M3A+M3B while CLKB falls) now lets the cell decide
  without most of Ctail, at 2.72 ns (noiseless, ±0.1 mV): the fault is caught by the delay row, not by the noise
  row. MIM_SIDE_MAX's limit (2) therefore no longer binds as written; the side stays 6.5 for area and delay.
- The hand model in `chimla size` still prints a kick FAIL (static residual 53 mV): it counts MD's full channel
  charge against the quenched pair and has no term for the TAIL edge; the transient figures above are the ones
  that count.

## Round 2: the Ctail/3 fault caught again

The planted fault (`faults.ctail_third`: MIM side / √3, 30 fF of 90) is caught only while a third of Ctail cannot
pull DIN/DIP far enough to fire M10/M11 in the spec's cycle. With MCKN 0.42/1.0 the M3A/M3B overlap lasted
~0.3 ns at tt: the pair ran on a grounded tail (strong inversion, ~27 µA a side) and took ~1 V off Di on its
own, independent of Ctail, so Ctail/3 decided at 2.72 ns and measured σ 0.47 mV (a pass). The overlap is only
needed for TAIL's reset charge (~4.8 fF × VDD), which M3A+M3B empty in the first ~50 ps; the rest of it was a
hard-switched double tail. Quick figure: the harness's noiseless CLK-Q at ±0.1 mV (`noise._noiseless_delay`, the
noise bench's own gate: inf = the fault fails the row), tt schematic, worse of first and steady.

| MCKN (M10 1.5, MD 2.6, M3A 0.6) | nominal CLK-Q ±0.1 mV | Ctail/3 CLK-Q ±0.1 mV |
|---|---|---|
| 0.42/0.15 | 2.02 ns | inf |
| 0.42/0.3 | 1.93 | inf |
| 0.42/0.5 | 1.70 | inf |
| 0.42/0.7 | 1.53 | inf |
| 0.42/0.8 | 1.46 | 4.16 ns (decides: σ is then measured) |
| 0.42/0.9 | 1.39 | 3.30 |
| 0.42/1.0 (round 1) | 1.35 | 2.73 |

With a third of Ctail and MCKN 0.7 Di do not stall: they creep (tt, ±0.2 mV: DIN 1.51 V at 1 ns, 1.22 V at 3 ns,
1.11 V at 4.8 ns, OUTP 0.41 V at the end of the window), so the fault sits just beyond the window and anything
that helps the pre-amp or lowers M10's firing level lets it decide. At MCKN 0.7 the ff −5 mV CLK-Q was 1.71 ns
(MD 2.6; 1.62 with MD 2.45). Spec ±5 mV figures below are `offset.systematic` trips and the harness's CLK-Q (worse of
±5 mV, first/steady), energy, kick; schematic; "fault" = the Ctail/3 noiseless CLK-Q at tt.

| change (from MCKN 0.7, MD 2.45, M10 1.5/0.15, M3A 0.6) | trip tt / ss / ff mV | CLK-Q tt / ss / ff ns | fault |
|---|---|---|---|
| MD 2.6 (round-1 MD) | −1.9 / +0.3 / −3.2 | 1.51 / 1.26 / 1.71 | inf |
| MD 2.45 | +0.3 / +2.1 / −1.1 | 1.46 / 1.29 / 1.62 | — |
| M10 2.0, MCKN 0.6 | −0.5 / +1.3 / −1.9 | 1.73 / 1.38 / 2.04 | inf |
| **M10 1.2** | **+0.5 / +2.3 / −0.9** | **1.38 / 1.27 / 1.50** | **inf** |
| M10 1.0 | +0.7 / +2.4 / −0.7 | 1.34 / 1.26 / 1.43 | 4.82 ns |
| M10 0.8 | +0.7 / +2.6 / −0.5 | 1.31 / 1.27 / 1.36 | 4.56 ns |
| M10 1.0/0.18 | +0.7 / +2.4 / −0.3 | 1.56 / 1.41 / 1.70 | inf |
| M10 1.2/0.18 | +0.7 / +2.3 / −0.5 | 1.62 / 1.42 / 1.81 | inf |
| M10 1.0/0.2 | +0.9 / +2.4 / −0.1 | 1.67 / 1.48 / 1.90 | inf |
| MCKN 0.65 (M10 1.5) | −0.1 / +1.9 / −1.3 | 1.51 / 1.30 / 1.70 | inf |
| M10 1.2, M3A 0.8 | +1.3 / +3.8 / −0.5 | 1.29 / 1.23 / 1.44 | 4.27 ns |
| M10 1.2, M3A 0.8, MCKN 0.6 | +0.7 / +3.4 / −1.1 | 1.40 / 1.25 / 1.60 | inf |
| M10 1.2, M3A 1.0, MCKN 0.6 | +0.9 / +4.2 / −1.1 | 1.38 / 1.26 / 1.61 | inf |
| M10 1.2, MLP 0.8 | +0.5 / +2.3 / −0.9 | 1.37 / 1.26 / 1.48 | inf |
| M10 1.2, MLN 0.7 | +0.5 / +2.3 / −0.9 | 1.40 / 1.27 / 1.52 | inf |
| M10 1.2, MLP 0.6 | +0.5 / +2.3 / −0.9 | 1.36 / 1.26 / 1.47 | inf |
| M10 1.2, MLP 0.8, MCKN 0.75 | +0.7 / +2.4 / −0.5 | 1.32 / 1.24 / 1.42 | 4.48 ns |

Every knob moves the cell along one line: what makes the nominal cell faster (longer overlap, wider M3A, a lower
M10 firing level) lets the fault decide too; what holds the fault (longer M10, shorter overlap) costs 0.2–0.5 ns
at ff. A wider M10 is slower (its gate loads Di). The latch sizes move CLK-Q by ≤ 30 ps. Kept: MCKN 0.42/0.7,
M10 1.2/0.15, MD 2.45/0.3 (ratio 0.89), the latch unchanged (no new layout risk). Schematic kick 12.1 / 7.4 /
17.2 mV, energy 117 / 107 / 128 fJ (tt / ss / ff).

Measured with the test's own call (`noise.measure("dynbias", spec, cond, devices=faults.ctail_third(...))`, tt,
short form): σ inf, 252 of 252 strobes unresolved 1.40 ns after CLK, "no noiseless decision at ±0.1 mV within the
spec's cycle either": the noise row fails. Nominal (same call, sizes as kept): σ 0.425 ± 0.052 mV at tt, 0.527 ±
0.060 at ss, 0.359 ± 0.048 at ff; tt and ff are now slower than the short form's 1.4 ns window (noiseless CLK-Q at
±0.1 mV 1.57 / 1.63 ns) and the bench re-ran them at a 4.5 ns period, as it does for any cell slower than the
window. Layout: area 114.9 µm² (unchanged), KLayout DRC 0, Magic DRC 0, LVS unique match.

The margin is thin and of the kind the table shows: MCKN 0.75 or M10 1.0 and the fault decides again (4.5–4.8 ns,
beyond the noise bench's short window but inside the spec cycle, where the bench measures σ). `MIM_SIDE_MAX`'s
limit (2) binds again, now through MCKN and M10 as well as the side.

### SPP/SPN: an equalizer instead of a reset (problem 2)

After extraction the +100 mV sweep case never settled: the losing side's latch source (SPN), floating in reset,
is left part-way by every decision and only decays through the latch PMOS in weak inversion, so it drifted
6.45 mV a strobe after 9 strobes (round 1; 9.52 mV on the MCKN 0.7 cell above, SPP/SPN 0.622/0.478 V), and the
extracted tt delay/energy/kick rows read inf. A reset to VSS (MSR, round 1) defined the level but started the latch
from SP = 0 and broke the extracted trip. What needs defining is the difference, not the level: MEQ1/MEQ2 (nfet
0.42/0.15 each, in series SPP–SPX–SPN, gates on CLKB) short SPP to SPN in every reset; both then sit at the level
that the weak-inversion leak leaves (~0.63 V), whatever the last decision was. The first strobe after idle still
starts from 0.37 V (as before, < 0.2 mV of trip). One device between SPP and SPN would do electrically; two mirrored
ones meeting on the axis keep the layout symmetric.

| cell, tt | +100 mV case: strobes, settle | SP before the steady strobe (+100 / −100 mV) | ±5 mV |
|---|---|---|---|
| MCKN 0.7 cell, extracted, SP floating | 9, **9.52 mV, not settled** | 0.622/0.478 · 0.375/0.623 V | no decision in the window |
| same PEX + MEQ1/2 added to the netlist (no wiring) | 5, 0.01 mV | 0.641/0.641 · 0.640/0.640 V | no decision; trip +0.68 mV (was +0.88) |
| schematic + MEQ (one device) | 3, 0.00 mV | 0.614 V at every ΔVin | trip ~+0.5 mV, CLK-Q 1.32 ns |

But MEQ starts the latch from 0.63 V in steady state, which is faster, and with MCKN 0.7 the Ctail/3 fault decided
again (noiseless 3.89 ns; trip +1.1/+2.8/−0.1 mV, CLK-Q 1.27/1.24/1.34 ns). So MCKN went back to 0.6 (Ctail/3
undecided, trip −0.1/+1.9/−1.3 mV with MD 2.5, CLK-Q 1.39/1.25/1.49; MCKN 0.5: 1.50/1.29/1.66 ns) and MD to 2.47.

After layout the extracted cell follows the router more than the circuit (the same netlist, three floorplans, all
DRC 0 / LVS unique match):

| MEQ1/MEQ2 placed | area | extracted trip tt (first / steady) | largest new asymmetries (fF) |
|---|---|---|---|
| latch n band, outside M12/M13 | 114.9 µm² | −16.5 / −10.1 mV (ss −4.6/−4.8; ff no trip) | CLK–DIP 0.52 vs DIN 0.12, VCAP–DIN 0.27 vs 0.02, VCAP–SPP 0.32 vs 0.02, CLK–SPN 0.17 vs 0.02 |
| M3B band (pair beside M3B) | 116.4 | −2.3 / −12.6 mV | — |
| **latch n band, next to the latch (kept)** | **116.4** | **+4.0 / +4.0 mV** | CLKB–DIP 0.46 vs DIN 0.05, TAIL–DIP 0.70 vs 0.13 (as before) |

Kept the last. Extracted (±5 mV, harness, worse of first/steady): tt trip +4.0 mV, CLK-Q 4.10 ns, 211 fJ, kick
15.9 mV; ss trip +6.5 mV (+5 mV decided as −1), CLK-Q 2.72 ns, 186 fJ, kick 11.2 mV; ff trip +3.6 mV, no decision in
the window.

### The cell after round 2

| device | round 1 | round 2 |
|---|---|---|
| MCKN (CLKB inverter NMOS) | 0.42/1.0 | 0.42/0.6 |
| M10/M11 (Di-gated PMOS into SPP/SPN) | 1.5/0.15 | 1.2/0.15 |
| MD1/MD2 | 2.6/0.3 (ratio 0.945) | 2.47/0.3 (ratio 0.898) |
| MEQ1/MEQ2 (new, nfet, SPP–SPX–SPN, gate CLKB) | — | 0.42/0.15 each |
| MRT, M3A, M3B, MKR, CTAIL, latch | unchanged | unchanged |

Layout: area 116.4 µm² (one grid column more for MEQ), KLayout DRC 0, Magic DRC 0, LVS unique match.

`chimla check --topology dynbias --view schematic --runs 10` (worse of first and steady): every row passes.

| schematic, corner | noise | offset σ/μ (rms) | CLK-Q first/steady | energy | kick | margin | strobes, settle |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | 0.556 mV | 3.60 / +0.90 (3.71) mV | 1.38 / 1.38 ns | 122 fJ | 12.2 mV | 215 σ | 3, 1.43 mV |
| ss/125/1.62 | 0.63 mV | 3.98 / +3.01 (4.96) mV | 1.26 / 1.26 ns | 109 fJ | 7.28 mV | 140 σ | 3, 0.02 mV |
| ff/−40/1.98 | 0.409 mV | 3.48 / −0.39 (3.51) mV | 1.48 / 1.47 ns | 134 fJ | 17.2 mV | 228 σ | 3, 0.28 mV |

Nominal trip (no mismatch) +0.3 / +2.1 / −0.9 mV, first = steady. The planted fault Ctail/3:
`tests/test_noise.py -k ctail` passes (σ inf: 252 of 252 strobes unresolved, no noiseless decision at ±0.1 mV in
the spec's cycle). `tests/test_periodic.py tests/test_decide.py tests/test_size.py -k dynbias`: 5 passed
(extracted trip at tt inside ±5 mV).

`chimla check --topology dynbias --view extracted --runs 10`:

| extracted, corner | noise | offset σ/μ (rms) | CLK-Q | energy | kick | margin | strobes, settle |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | 0.449 mV | 5.22 / +3.83 (6.47) mV | 4.1 / 4.1 ns | **211 fJ** | 15.9 mV | 149 σ | 5, 0.115 mV |
| ss/125/1.62 | 0.69 mV | 5.30 / +6.74 (8.57) mV | **inf** (+5 mV decided −1) | 186 fJ | 11.2 mV | 103 σ | 5, 0.043 mV |
| ff/−40/1.98 | **inf** | 5.03 / +3.55 (6.16) mV | **inf** (no decision) | **205 fJ** | **20.7 mV** | 0 | 5, 0.013 mV |

Every extracted case settles now (round 1: tt +100 mV 6.45 mV a strobe after 9, the rows inf), and the tt rows
are measured. What still fails after extraction:

- CLK-Q (issue 18, accepted): 4.1 ns at tt, none at ff; at ss the extracted trip (+6.5 mV nominal, MC mean +6.7)
  puts +5 mV on the wrong side. The schematic-to-extracted trip shift is +2.5..+4.5 mV and follows the routing
  (the table of MEQ placements above: −16.5 to +4.0 mV at tt for one netlist). The TAIL wiring (6.3 fF, MRT in the
  PMOS band) and its 0.70 vs 0.13 fF coupling to DIP/DIN are the largest asymmetry; MRT next to the tail would need
  an n-well island in the input band, more area than the 3.6 µm² left.
- Energy 211 fJ at tt, 205 at ff (round 1: 190 / 183, when the extracted tt cell did not decide within the
  evaluation at ±5 mV after the MCKN change; a decided strobe charges the latch).
- Kick at ff 20.7 mV (round 1: 23.2), the positive overshoot after the CLK edge; not worked on this round.
- The margin between the cell and the Ctail/3 fault is thin (see the tables above: MCKN 0.7 with MEQ, or M10 1.0,
  and the fault decides within the spec's cycle).

## Final floorplan (after the merge)

The round-2 floorplan put MCKN, MKR (n band under the tail) and MCKP, MRT (p band) all on the right of the axis:
DIN/DIP extracted wiring 2.40/3.39 fF, 29 % apart, past the 25 % `tests/test_layout.py` holds a mirrored pre-amp
to, and its mean past the 2.5 fF `sizing.CP_EXTRACTED_FF` records.
Seven placements measured (same netlist; area, DIN/DIP fF, extracted tt trip first/steady):

| placement | area µm² | DIN / DIP fF | trip mV |
|---|---|---|---|
| round 2 (all singles right) | 116.4 | 2.40 / 3.39 | +4.0 / +4.0 |
| p band singles split across the axis | 120.2–124.3 | 2.5–2.8 each | (area over) |
| n band split (MCKN left), MRT outer | 114.9 | 2.59 / 2.80 | +6.5 (MC mean) |
| n band split, MKR left | 114.9 | 2.58 / 2.79 | +7.1 / +7.3 |
| n band split, MEQ outside M12/M13 | 114.9 | 2.57 / 2.77 | −0.7 / +3.4 (first and steady apart) |
| n band unsplit, MRT inner | 117.3 | 2.64 / 2.90 | −1.7 / −4.4 |
| **n band split (MCKN left, MKR right), MRT inner** | **114.9** | **2.61 / 2.92** | **+4.0 / +4.2** |

The last is committed. Its extracted check (10 runs, seed 1): offset 6.78 / 9.50 / 6.90 mV, energy 201.6 / 188 /
198 fJ, kick 16.1 / 11.3 / 21.1 mV (tt / ss / ff); no decision at −5 mV at tt within the cycle, +5 mV decided as
a match at ss, none at ff; noise unresolved at tt and ff. All in `spec/unmet.yaml` under issue 18.
