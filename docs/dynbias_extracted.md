# Dynamic-bias double tail after extraction

Two sessions on 2026-12-16. The first (branch `h-db2`, not merged, no longer in the repository) kept the double
tail's second stage (Di-gated NMOS M10/M11 holding the outputs low, CLKB latch tail MT2) and found it on a cliff
after extraction: wiring added ~70 % to the Di capacitance, Ctail filled before Di fell below M10/M11's threshold,
Di stalled at 0.6–0.8 V and M10/M11 fought the latch PMOS for the rest of evaluation (crowbar ~70 fJ at ff, and
the slow release was the delay: 3.38/2.13/inf ns, 274/171/444 fJ). The second (branch `h-db3`) replaced the
second stage; its measurements follow. Every figure: seed 1, short corners tt/27 °C/1.8 V,
ss/125 °C/1.62 V, ff/−40 °C/1.98 V, `chimla check --topology dynbias` (schematic 30-run MC, extracted 10-run MC,
Magic R+C extraction, noise on the PEX devices).

## The second stage now (h-db3)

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

## Measured (commit of this file)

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

## Why the extracted delay still fails: the Ctail/3 fault and the extracted Cp pull Ctail opposite ways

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

## What was tried this session (all DRC/LVS clean, scratch decks unless said)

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

## What might close it (not verified)

- Di wiring to ≲ 1 fF per side (the ratio above needs Cp_extracted ≲ 1.2·Cp_schematic).
- Shift the pair's operating point up: the comparison is between absolute VCAP levels, so a pair that still
  conducts at a higher source voltage (body tied to TAIL in an isolated p-well, at the cost of a deep n-well)
  widens the gap between the fault's quench and the nominal enable level.
- Or a planted-fault check for Ctail that follows the fault's real symptom in this topology (the late decision:
  the delay row) rather than the noise row; that is the brief's call, not this branch's.
