# Dynamic-bias double tail after extraction

Three sessions on 2026-12-16. The first (branch `h-db2`, not merged, no longer in the repository) kept the double
tail's second stage (Di-gated NMOS M10/M11 holding the outputs low, CLKB latch tail MT2) and found it on a cliff
after extraction: wiring added ~70 % to the Di capacitance, Ctail filled before Di fell below M10/M11's threshold,
Di stalled at 0.6–0.8 V and M10/M11 fought the latch PMOS for the rest of evaluation (crowbar ~70 fJ at ff, and
the slow release was the delay: 3.38/2.13/inf ns, 274/171/444 fJ). The second (branch `h-db3`, main) replaced the
second stage by Di-gated PMOS feeding the latch sources (its sections follow the third's). The third (branch
`h-db4`, not merged) ran the pre-amp in the lead paper's quench regime with a second stage enabled at a time; it
meets every row on the schematic except area (and the VCM 1.0 V noise point), and fails area, offset, delay and
energy after extraction; h-db3's Di-wiring route was checked on its PEX netlist and does not close either. Every
figure: seed 1, short corners tt/27 °C/1.8 V, ss/125 °C/1.62 V, ff/−40 °C/1.98 V, `chimla check --topology
dynbias` (schematic 30-run MC, extracted 10-run MC, Magic R+C extraction, noise on the PEX devices), unless said.

## Third attempt (h-db4): the pre-amp in the quench regime — dead at layout

Not in main: main's dynamic bias is h-db3's cell (its sections below). The h-db4 cell, its sizing entries
(DB_SECOND, DB_ENABLE) and its layout were on branch `h-db4` (head d2470db), measured and not merged, since it
fails the area row on the schematic and four rows after extraction.

### The idea and the cell (h-db4's `templates/dynbias.spice.j2`, `sizing.py` DB_SECOND, DB_ENABLE, §3)

h-db3's latch fires when Di has fallen |Vtp|, before the pre-amp quenches: its noise does not depend on Ctail, a
Ctail/3 fault is caught only by never reaching that level, and the extracted Cp stalls the decision. h-db4 lets the
pair quench (the paper's regime: MIM side 3.5, 26.6 fF against a schematic Cp of 6.7 fF per side) and lets a latch
resolve the Di difference the quench has frozen:

- second stage: a StrongARM-type latch (the shared `chimla_latch`, unsplit, SP = VDD) whose input NMOS M10/M11
  (2.0/0.15) are gated by DIN/DIP and feed the latch NMOS sources SNP/SNN through a tail switch MT (1.0/0.15);
  outputs precharged high on CLK by MR1/MR2. Di stop at ~1.1–1.6 V, so M10/M11 are in strong inversion whatever the
  quench left, and after the decision the latch cuts its own path: no crowbar, whatever Di are;
- enable at a time, not at a Di level: ENB is precharged by MEP on CLK and discharged by MEN2 (0.42/0.7), a weak
  NMOS whose gate is INN (VREF) and whose source is CLKB, so its delay follows the pair's own gate drive across
  corners and common mode; MIP/MIN invert ENB into CLKD (MT's gate). Enable at 0.87/0.95/0.78 ns (tt/ss/ff);
- MDC dropped (with the pre-amp stopping part-way it overcompensated: trip −9/−7/−13 mV), MD 0.6/0.5 (channel
  rather than overlap charge: trip +1/+3/−1 mV on the ±2 mV grid, floating ML).

Hand model (`chimla size`, §3): TAIL (C_T ≈ 14 fF, two pair gates) drifts to VT0 ≈ 0.25 V in reset and shares its
charge with Ctail at CLK, so VCAP starts at V0 = VT0·C_T/(C_T+Ctail) and the pair integrates until VCAP ≈ VQ = 0.2 V:
Q per side = (Ctail+C_T)(VQ−V0)/2, gain G = Q/(nUT·Cp), pre-amp noise nUT·sqrt(2q·κ/Q) (κ ≈ 2, the kit's
weak-inversion nfet noise), the latch's own noise 2.2 mV/G. The charge sharing is why the fault bites: a third of
Ctail leaves a quarter of Q (0.59 against 2.31 fC at side 3.5).

### Measured, schematic (30-run MC, seed 1; commit of this file)

| corner | noise mV | offset mV (σ/μ) | delay ns | energy fJ | kick mV | area µm² | margin σ |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | 0.699 ± 0.072 | 7.84 (7.57/+2.02) | 1.03 | 107 | 7.95 | **144** | 104 |
| ss/125/1.62 | 0.855 ± 0.044 | 8.67 (7.40/+4.52) | 1.28 | 94.2 | 7.83 | **144** | 80.8 |
| ff/−40/1.98 | 0.596 ± 0.063 | 7.27 (7.26/−0.37) | 0.869 | 126 | 10.0 | **144** | 110 |

Every row but area passes. Noise with main's likelihood fit (3f7a097, merged into h-db4 after the measurements
below were made; ss pooled over 977 strobes, 31 unresolved in the short form's 1.4 ns window); the branch point's
least-squares fit read 0.650 ± 0.075 / 1.000 ± 0.111 / 0.772 ± 0.089 mV for the same cell. Figures elsewhere in
this section are from the branch point's bench unless said.

Planted fault "Ctail cut to a third" (`faults.ctail_third`, tt, schematic, short noise form, 252 strobes): the
cell still decides (the enable is a time) and σ = **1.399 ± 0.143 mV** against 0.699 ± 0.072 nominal (z = 4.4;
likelihood fit; the branch point's fit read 1.171 ± 0.138 against 0.650 ± 0.075): the noise row fails, as the
brief wants, now on σ rather than on unresolved strobes (`tests/test_noise.py` passes with either bench).

VCM condition (`tests/test_vcm.py`, tt, schematic, likelihood fit): 0.768 ± 0.078 / 0.699 ± 0.072 / 0.706 ± 0.072 mV
at VCM 0.70 / 0.80 / 0.85 V, and **unresolved at 1.00 V** (18 and 21 of 252 strobes undecided 1.4 ns after CLK in two
runs, noiseless CLK-Q 0.53 ns; the branch point's bench: 25 of 252):
the quench level follows VCM (VQ ≈ VCM − Vth), so at 1.0 V the pair moves more charge, Di fall to ~0.9 V at the
enable and to 0.6–0.7 V by 1.4 ns (one cycle, ±0.1 and ±1 mV), and M10/M11 lose their drive while the latch is
still resolving. A second stage gated by Di needs Di to stay in a window that the quench regime moves with VCM.

### Measured, extracted (10-run MC, seed 1)

| corner | noise mV | offset mV (σ/μ) | delay ns | energy fJ | kick mV | area µm² | margin σ |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | 0.688 | **27.2** (10.4/−25.1) | **inf** | **215** | 11.1 | **144** | **−inf** |
| ss/125/1.62 | 0.843 | **20.5** (8.45/−18.7) | **inf** | 181 | 8.9 | **144** | 68.6 |
| ff/−40/1.98 | 0.616 | **32.7** (11.4/−30.6) | **inf** | **258** | 13.2 | **144** | **−inf** |

Noise with the likelihood fit (the branch point's fit: 0.764 / 0.957 / 0.566 mV). The delay is inf because ±5 mV is
inside the shifted trip (−5 mV decides +) and, where the decision is right, CLK-Q is 2.2–2.9 ns at every ΔVin.

Layout (`floorplan.py`, five bands: input pair; MT/M10/M11 with M3B, MKR, MCKN; latch NMOS with MEN2, MIN; latch
PMOS with MR1/MR2, MCKP, MEP, MIP; M4/M5): KLayout DRC 0, Magic DRC 0, LVS "match uniquely" without property
errors, **144.4 µm²**. Extracted Di wiring DIN 3.35 / DIP 3.97 fF (`CP_EXTRACTED_FF` re-recorded: 3.66).

### Why it dies (numbers)

1. **Area.** The quench regime needs a latch that works on a frozen Di difference, and a time to fire it. That is
   24 devices (StrongARM-type second stage M10, M11, MT, MR1, MR2; enable MEP, MEN2, MIP, MIN) against h-db3's 21, and
   larger ones (below). Floorplans tried: the first four-band one (all PMOS in one band) drew 208 µm²; the
   placement grids of two others came to 29×27 and 25×31 pitches of 0.46 µm; the latter (five bands, M4/M5 alone
   on top) drew 144.4 µm², the one committed. 120 µm² would need the cell back to ~21 small devices.
2. **The fault caps the gain, and the gain sets the second stage's offset.** The second stage's mismatch reaches
   the input divided by G, and G is bounded above by the brief's fault: the Ctail/3 noise must stay above 1 mV.
   Measured Ctail/3 at tt (schematic, short noise form; M10 1.0/0.15, MLN 0.5/0.15, a CLK switch in series with
   MEN2 0.42/1.0): side 3.0 → 1.78 mV, 3.5 → 1.27 mV, 4.0 → 0.97 mV (not caught); final sizing, side 3.5: 1.17 mV.
   At side 3.5 (G ≈ 6–9) the MC offset was 9.7/10.3/8.7 mV with M10 1.0/0.15 and MLN 0.5/0.15 (the second stage
   adds sqrt(9.7² − 5.8²) ≈ 7.8 mV at tt); at ss, 30 runs, rms (σ): M10 2.0 → 9.67 (9.37), MLN 1.0 → 9.36 (9.11),
   both → 8.1 (7.7), MT 0.42/0.5 → 8.83 (8.52), MLP 2.0 → 10.5 (10.3) (MLN is this rival's own size; the
   StrongARM's and double tail's are untouched). So the offset row wants the larger second stage, which the area
   row cannot hold, and the larger M10 gate adds 1.3 fF to Cp, lowering G again (ss noise 0.69 mV with M10 1.0,
   MLN 0.5 and the slower MEN1+MEN2 enable; 1.00 mV in the final sizing).
3. **After extraction: a late enable, an asymmetric Di, and wiring energy.** Ablation of the PEX netlist (C cards
   removed by net, one cycle, floating ML, ΔVin on a 5 mV grid):

   | PEX netlist | trip mV (tt / ss / ff) | CLKD rises, ns | CLK-Q ±5 mV, ns | energy fJ |
   |---|---|---|---|---|
   | as extracted | −25…−20 / −20…−15 / −30…−25 | 2.31 / 2.44 / 2.12 | 2.55 / 2.85 / 2.25 | 221 / 187 / 268 |
   | ENB, CLKD wiring C removed | < −40 / −35…−30 / < −40 | 1.02 / 1.15 / 0.90 | 1.20 / 1.46 / 1.01 | 179 / 156 / 212 |
   | SNP, SNN, OUTP, OUTN, TL C removed | −20…−15 / −15…−10 / −20…−15 | 2.29 / 2.42 / 2.11 | 2.47 / 2.73 / 2.19 | 199 / 167 / 243 |
   | DIN, DIP C removed | −5…0 / 0…+5 / −5…0 | 2.26 / 2.40 / 2.08 | 2.56 / 2.95 / 2.31 | 214 / 178 / 260 |
   | every C removed (R only) | 0…+5 / +5…+10 / 0…+5 | 0.93 / 1.01 / 0.84 | 1.19 / 1.41 / 0.95 | 110 / 94 / 126 |

   The delay is the enable: ENB is a weakly driven node (MEN2, a few µA) and its wiring (2.77 fF, 0.60 of it to
   CLK) about doubles its RC; CLKD adds 2.41 fF. The trip is the Di wiring: DIP 3.97 against DIN 3.35 fF, with
   DIP–INN 0.43 fF (MEN2's gate wire runs beside DIP) and DIP–KD 0.30 against 0.00 on DIN; an asymmetry at the Di
   level reaches the input divided only by G ≈ 5–6. The energy is the enable and second-stage nets (31–56 and
   20–25 fJ of the 93–142 fJ added). The first two could be re-timed (a stronger MEN2) and re-routed; the area cannot.

What did work: the quench regime removes the Di wiring from the delay. On the schematic with 2.5 fF added on each
of DIN/DIP (the h-db3 extracted Di wiring), the ±2 mV-grid trip and CLK-Q were unchanged (1.035/1.272/0.864 ns
against 1.030/1.281/0.860; energy +2.6 fJ), and noise moved where there is room (tt 0.65 → 0.77 mV, ss 1.00 →
0.95 mV, both ± ~0.1). The enable must be late enough: the same latch enabled by CLK (MT gated by CLK, a VREF-gated
NMOS in series as a starved tail, 2.0/0.15) decided at 0.52–0.95 ns but measured 3.9/4.4/5.0 mV of noise
(tt/ss/ff, Ctail/3 12.3 mV), and a plain CLKB inverter with a long PMOS as the delay (0.56/0.89/0.36 ns) anti-
tracks the pair (ff noise 0.78 mV at side 3.0): the pair in weak inversion is slowest cold, an inverter fastest.

### The Di-wiring route (h-db3's cell, tried on its PEX netlist, not in layout)

Would h-db3 (main's cell) close with its Di wiring cut to ≲ 1 fF per side? Measured on main's extracted netlist
(commit 626b03a, Di wiring DIN 2.43 / DIP 2.57 fF) with every C card on DIN/DIP scaled to the total below, one cycle,
floating ML, ΔVin on a 2 mV grid plus ±5 mV (scratch decks):

| Di wiring per side | trip mV (tt / ss / ff) | CLK-Q +5/−5 mV, ns: tt | ss | ff | energy fJ (tt / ss / ff) |
|---|---|---|---|---|---|
| as extracted (2.4–2.6 fF) | −4…−2 / −2…0 / −8…−6 | 2.82 / 3.51 | 2.26 / 2.36 | 2.98 / 4.01 (−5 decided +) | 147 / 129 / 159 |
| 1.0 fF | −4…−2 / 0…+2 / −8…−6 | 2.00 / 2.30 | 1.79 / 1.79 | 1.97 / 2.66 (−5 decided +) | 144 / 127 / 166 |
| 0.5 fF | −4…−2 / 0…+2 / −8…−6 | 1.76 / 2.01 | 1.64 / 1.64 | 1.69 / 2.25 (−5 decided +) | 143 / 126 / 166 |
| 0 | −4…−2 / 0…+2 / −8…−6 | 1.53 / 1.75 | 1.48 / 1.50 | 1.43 / 1.88 (−5 decided +) | 143 / 124 / 166 |

So the route is closed too: even with no Di wiring at all the extracted h-db3 misses 1.5 ns at tt (1.75 ns at
−5 mV) and decides −5 mV wrongly at ff (trip −6…−8 mV, from the clock couplings onto the floating ML that the
schematic trim cannot see). Di wiring is one of three extracted slow-downs (with the VCAP/TAIL clock couplings and the
output/SP wiring, h-db3's ablation below), and the fixed-level enable turns each into delay.

## Second attempt (h-db3, on main): the second stage

The pre-amp is the paper's: M3A charges the MIM Ctail from Di+/Di− until the pair quenches, M3B empties it in
reset. What the pre-amp drives changed (`templates/dynbias.spice.j2`, sizes and reasons in `sizing.py`
`DB_SECOND`, `M10`, `MIM_SIDE_MAX`):

- M10/M11 are **PMOS gated by DIN/DIP**, each feeding one latch PMOS source (SPP, SPN): the latch is enabled once
  Di is |Vtp| below VDD. Di stopping part-way (VD1/VD2, by design) leaves nothing holding against the latch, so
  the stall crowbar of the old Di-gated NMOS M10/M11 is gone.
- M12/M13 reset the outputs low on CLKB (the paper's "M12 & M13 reset the latch"); no CLKB latch tail (MT2).
- The latch is the shared cross-coupled pair `chimla_latch` with one PMOS source per side (`latch.spice.j2`,
  `split_sp`, set only by dynbias.spice.j2; the StrongARM's and double tail's rendered netlists and GDS are
  byte/shape-identical to main's, checked).
- KD comes from CLK through the always-on MKR (0.42/0.6) as in the StrongARM, so CLKB drives only M3B, M12, M13
  and its inverter is minimum size.
- M10 1.5/0.15 (short pfets have the lowest |Vth|: W=1 at Vsg 0.7 V gives 3.3 µA at L=0.15, 0.1 µA at 0.25);
  tail switch M3A 0.6/0.15 (centres the floating-ML trip across corners); MD 0.95/0.3; MIM side 6.5 (88 fF).
- Layout (`floorplan.py`): MIM centred on the axis with its top-plate island on the axis above it
  (`mim_on_axis`; the island at the plate's lower right put 0.77 fF VCAP→DIP against 0.15 fF VCAP→DIN and the
  extracted trip at −3/−7 mV), TAIL and VCAP kept quiet. Area 110.2 µm², KLayout DRC 0, Magic DRC 0, LVS
  "match uniquely" without property errors.

## Measured (h-db3)

Schematic, 30-run MC — every row passes:

| corner | noise mV | offset mV (σ/μ) | delay ns | energy fJ | kick mV | area µm² | margin σ |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | 0.578 | 5.84 (5.82/−0.40) | 1.11 | 91.8 | 14.7 | 110.2 | 134 |
| ss/125/1.62 | 0.489 | 6.37 (5.93/+2.34) | 1.12 | 83.2 | 12.5 | 110.2 | 99.4 |
| ff/−40/1.98 | 0.381 | 7.22 (5.78/−4.33) | 1.20 | 103 | 17.1 | 110.2 | 138 |

Extracted, 10-run MC:

| corner | noise mV | offset mV (σ/μ) | delay ns | energy fJ | kick mV | area µm² | margin σ |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | 0.396 | 7.00 (5.39/−4.47) | **3.51** | 147 | 17.5 | 110.2 | 145 |
| ss/125/1.62 | 0.751 | 5.67 (5.45/−1.58) | **2.36** | 129 | 15.7 | 110.2 | 102 |
| ff/−40/1.98 | 0.417 | **10.1** (5.37/−8.52) | **inf** (−5 mV decided +) | 159 | 19.7 | 110.2 | 148 |

Rows failing after extraction: delay (all three corners) and offset at ff by 0.1 mV (its mean −8.5 mV: the
extracted trip sits ~4 mV below the schematic's at every corner, mostly from the wiring between INP and the
rising CLK, KD, TAIL and VCAP, ~0.18 fC onto the floating ML, which the schematic trim cannot see).

Against the previous design's extraction (delay 3.38/2.13/inf ns, energy 274/171/444 fJ, offset 8.2/10.8/8.8 mV,
noise unresolved, margin 0): noise, energy, kickback and margin now pass after extraction; delay does not, and
the offset misses at ff by 0.1 mV.

Planted fault "Ctail cut to a third" (`tests/test_noise.py`, tt, schematic): 252 of 252 strobes unresolved, no
noiseless decision at ±0.1 mV inside the 5 ns evaluation → the noise row fails, as it must.

## h-db3: why the extracted delay still fails: the Ctail/3 fault and the extracted Cp pull Ctail opposite ways

The delay after extraction is the pre-amp reaching the latch's enable level: the Di wiring (2.41 fF per side,
DIN 2.40 / DIP 2.43) raises Cp from ~5.8 fF (devices) to ~8.6 fF, so Ctail fills further before Di has fallen
the ~0.6 V that fires M10, and in weak inversion every 36 mV more on VCAP (tt; ~28 mV at −40 °C) divides the pair
current by e. Measured on the extracted cell of this commit, ff/−40/1.98, ±5 mV, one cycle with the floating ML
(scratch decks, the capacitors of the named nets zeroed in the PEX netlist):

| PEX netlist | CLK-Q ns (+5 / −5 mV) |
|---|---|
| as extracted | 2.98 / 4.01 (−5 mV decided +) |
| Di wiring C removed | 1.43 / 1.88 |
| VCAP/TAIL couplings to CLK, KD, VDD removed | 2.42 / 3.33 |
| OUTP/OUTN/SPP/SPN wiring removed | 2.64 / 3.50 |

A larger Ctail would fix it — the MIM scaled in the extracted netlist (same layout otherwise): side 8.5 gives
1.73–1.84 ns at tt and 1.64–2.16 ns at ff, side 10 gives 1.45–1.47 / 1.31–1.57 ns (energy 194 fJ at ff) — but
the planted fault then escapes.
The fault is caught only while a third of Ctail leaves the *schematic* undecided inside the 5 ns evaluation
(the noise bench's rule): measured at tt, ±0.1 mV, a third of side 6.5 (30 fF) or 6.75 (33 fF) never decides,
a third of side 7 (35 fF) decides at 4.6 ns and the noise bench then measures σ = 0.59 mV, a pass; a third of
side 8.5 (49 fF) or 10 (71 fF) decides in 2.7 / 1.8 ns (measured with M3A 1.0). In numbers: the fault needs Ctail/(3·Cp_schematic) ≲ 6,
the extracted cell needs Ctail/Cp_extracted ≳ 24 for 1.3 ns, i.e. Cp_schematic/Cp_extracted ≳ 1.3 — impossible
(it is 0.67). Any second stage that fires at a fixed Di level (the old NMOS M10/M11 at Di < Vthn, the PMOS ones
here at Di < VDD − |Vtp|) has this conflict: the enable level cancels out of the comparison, only the two Cp's and
the pair's weak-inversion slope remain. The noise itself does not depend on Ctail here (the latch fires before
the quench, where gm/Id and the integrated charge Cp·ΔD set σ), so the fault cannot be caught by a σ increase.

## h-db3: what was tried (all DRC/LVS clean, scratch decks unless said)

- Trigger PMOS width: 0.42 and 1.0 let a third of side 7 decide (4.1 and 4.8 ns: not caught); 1.5 keeps it
  undecided; 3.0 slows the schematic (Di load) to 1.2–1.5 ns.
- KD from the CLKB→KD inverter instead of MKR: extracted kick 12–14 mV but energy 189–216 fJ (fails at ff);
  MKR: 145–180 fJ. MKR 0.3 long put the extracted kick at 21.9 mV at ff (MD/MDC return overshooting at the CLK
  edge); 0.6 brings it to ~20.
- Floating-ML trip spread ss−ff ~8.5 mV at M3A 1.0 whatever the MD/MDC split (MDC 0.6–0.8 with MD 0.55–0.75,
  MDC 0.15–0.2 long): ss at +5.2 mV made +5 mV a wrong decision (delay row inf). M3A 0.6: +1.3/+3.8/−2.8;
  0.42: +0.8/+2.8/−2.8 but extracted kick 21.5 mV at ff.
- Pair 4.0/0.4 in two fingers: kick 21–23 mV and ss trip +11 mV in the schematic.
- Band orders: latch and Di loads beside the input band, MD moved to the second band, two-finger pair: Di
  wiring 2.1–3.1 fF in every case (the 2.75 µm drain strip of M1 and its hop to M4/M10 cost ~0.25 fF/µm).
- Router settings at side 6.5 (plate 1–4, beside 3–12, cross 0–30, taps at both ends of the input band or of
  every band — the latter 129.5 µm²): the extracted floating-ML trip stayed 3–5 mV below the schematic's in
  every variant (tt −3, ss −1…+1, ff −7 mV at best); the chosen setting balances the clock couplings into
  DIN/DIP, SPP/SPN and OUTP/OUTN (net injected charge ≤ 0.1 fC).

## h-db3: what might close it (not verified; the quench regime above is the first of these tried, h-db4)

- Di wiring to ≲ 1 fF per side (the ratio above needs Cp_extracted ≲ 1.2·Cp_schematic).
- Shift the pair's operating point up: the comparison is between absolute VCAP levels, so a pair that still
  conducts at a higher source voltage (body tied to TAIL in an isolated p-well, at the cost of a deep n-well)
  widens the gap between the fault's quench and the nominal enable level.
- Or a planted-fault check for Ctail that follows the fault's real symptom in this topology (the late decision:
  the delay row) rather than the noise row; that is the brief's call, not this branch's.
