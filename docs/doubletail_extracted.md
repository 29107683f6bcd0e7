# Double tail after extraction (h-dt4): a second stage without a clocked tail, and every row met

Commit of this note: branch h-dt4 (design in commit f763922, layout options in 882ea5e, main merged in 146381c). Sizes in
sizes/doubletail.yaml (written by `chimla size`), layout from chimla/layout/floorplan.py. DRC 0 (KLayout sky130A_mr
full deck) and 0 (Magic), netgen "Circuits match uniquely" without property errors, area 113.7 µm² (limit 120).
**The extracted cell now meets every spec row at tt/27/1.8, ss/125/1.62 and ff/−40/1.98** (energy 158 / 138 / 189 fJ,
CLK-Q 1.15 / 1.41 / 1.06 ns), the schematic meets every row there (30 runs) and the noise over VCM 0.7–1.0 V at tt.
Some margins are thin; they are listed under "Margins" below.

## What changed, and why (doubletail.spice.j2, sizing.py)

The h-dt3 note measured the wiring (~28 fF switched) and looked for a floorplan with shorter wires. This session
first measured where the charge goes, per supply branch: a 0 V ammeter in series with every device terminal on VDD
or CLK (scratch copies of the netlists; energy share = VDD × charge over the bench's cycle, ±5 mV case, +5 mV shown):

| branch, ff/−40/1.98, +5 mV | main schematic fJ | main extracted fJ | h-dt4 schematic fJ | h-dt4 extracted fJ |
|---|---|---|---|---|
| MT2 (weak CLKB tail into SP) | 56.7 | 92.4 | — | — |
| M4 + M5 (Di precharge = 2·C_Di·VDD²) | 51.6 | 80.0 | 42.8 | 71.0 |
| M6 + M7 (Di-gated PMOS: SP / SPP+SPN) | 23.3 | 37.4 | 36.5 | 62.2 |
| MKR (KD: MD dummies, from CLK) | 20.2 | 25.6 | 22.8 | 27.5 |
| MCKP (CLKB inverter) | 5.8 | 12.4 | — | — |
| gates on CLK (M3, M4/M5, MCKP/MCKN) | 14.1 | 11.6 | 9.4 | 8.4 |
| total (bench: max of ±5 mV) | 169 (173) | 282 (295) | 110 (112) | 182 (189) |

CLK-sourced rows are the positive part of their current; the CLK wiring's own charge, the n-well junctions and the
other branches are in the totals only.

The weak latch tail MT2 (0.42/0.3 from CLKB) was the largest single consumer: it conducts from the CLK edge, through
SP, both latch PMOS and both outputs into M10/M11, until the Di have fallen below Vthn. That crowbar lasts as long
as the Di take to fall, so every fF on Di cost far more than its own charge: deleting the Di wiring C of main's
layout saved 60 fJ at ff for 5.65 fF (10.6 fJ/fF, the −5 mV case then deciding wrong), where C·VDD² is 3.9 fJ/fF.
MT2 was there for the ss offset (the latch PMOS steering the current of one common SP at low overdrive: 11–28 mV
without it, h-dt3).

The new second stage gives each latch PMOS source its own Di-gated PMOS (the latch's split_sp form, which the
dynamic bias already uses): M6 (gate DIN) feeds SPP, the OUTP side; M7 (gate DIP) feeds SPN. M10/M11 keep holding
the outputs low until their Di fall and reset them in the reset phase. The side whose Di falls first lifts its own
latch source first, so the pre-amp's Di difference becomes a current difference into the two outputs with the
latch PMOS at full overdrive; no clocked tail, no CLKB inverter, no crowbar from the CLK edge.

| before (main, h-dt3) | now | why |
|---|---|---|
| weak MT2 0.42/0.3 from CLKB + M6/M7 0.6/0.15 into one SP | M6/M7 1.0/0.15, one per latch source (SPP/SPN), no MT2 | the crowbar above; schematic 139/118/173 fJ (main) → 93/84/106 fJ (tt/ss/ff) with main's pre-amp and M10 0.6/0.25; ss offset 7.3 → 7.5 mV (20 runs) |
| CLKB inverter MCKP/MCKN 0.42/0.15 | none | nothing uses CLKB; CLK drives M3, M4/M5 and MKR only |
| M10/M11 1.0/0.3 | 0.42/0.2 | they only hold and reset now; less Di C, earlier release (schematic ss delay 1.14 ns at M10 0.6/0.25, M6 0.6 → 1.01 ns at M10 0.42/0.2, M6 1.0) |
| M3 0.42/0.25 | 0.7/0.2 | the extracted ss delay: 1.71 → 1.40 ns on the same floorplan (1.41 with 'top_pins'); VCM 1.0 V noise 0.76 mV |
| MD 1.25/0.5 (ratio 0.455) | 1.5/0.5 (0.545) | a stronger tail moves the trip positive (M3 0.6/0.25, extracted: +1.9/+3.0/−0.9 mV at tt/ss/ff with MD 1.25, −1.3/+0.3/−3.8 with 1.4) |
| MDP 1.0/0.8 on SP | the same, one on each of SPP/SPN | late compensator unchanged |

Layout (floorplan.py, doubletail): same four bands as h-dt3 without the CLKB inverter and MT2; SPP/SPN are a
mirrored net pair (routed as images). Two opt-in generator keys, used by the double tail only: 'top_pins' contacts
the pair's drains at the top of their 2.75 µm straps (extracted nominal trip −1.5/+1.3/−4.6 → −0.7/+1.3/−3.4 mV at
tt/ss/ff; at −4.6 mV the ff −5 mV delay case was 0.4 mV from deciding wrong) and 'split' puts MKR on the left (on
the right, where the width heuristic put it, KD and SPN ran beside DIP: −1.7/+0.5/−4.2 mV). StrongARM and dynamic
bias: rendered netlists identical, GDS geometry identical (shape-by-shape dump of both; the files differ only in
their timestamps).

## Sign-off tables (chimla check, seed 1)

Schematic, 30 runs (`chimla check --view schematic --corner short --runs 30 --topology doubletail`):

| corner | noise mV | offset mV (σ/μ) | delay ns | energy fJ | kick mV | area µm² | margin σ |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | 0.523 | 6.35 (6.26/+1.02) | 0.591 | 97.1 | 8.02 | 114 | 124 |
| ss/125/1.62 | 0.733 | 8.10 (6.53/+4.80) | 0.921 | 89.6 | 11.3 | 114 | 84.1 |
| ff/−40/1.98 | 0.381 | 6.41 (6.15/−1.83) | 0.522 | 112 | 13.1 | 114 | 130 |

Noise over VCM at tt (`chimla bench vcm`, schematic): 0.471 / 0.492 / 0.755 mV at VCM 0.7 / 0.85 / 1.0 V
(0.523 at VREF 0.8 V from the check); limit 1 mV.

Extracted (Magic R+C), 10 runs (`chimla check --view extracted --corner short --runs 10 --topology doubletail`):

| corner | noise mV | offset mV (σ/μ) | delay ns | energy fJ | kick mV | area µm² | margin σ |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | 0.452 | 5.61 (5.07/−2.40) | 1.15 | 158 | 13.1 | 114 | 152 |
| ss/125/1.62 | 0.613 | 5.13 (5.11/−0.45) | 1.41 | 138 | 9.58 | 114 | 100 |
| ff/−40/1.98 | 0.395 | 7.20 (5.12/−5.06) | 1.06 | 189 | 18.0 | 114 | 156 |

After merging main (commit ce89eec: the noise row fitted by binomial likelihood) the same two checks gave noise
0.651 / 0.615 / 0.493 mV (schematic) and 0.498 / 0.642 / 0.393 mV (extracted) at tt/ss/ff, every other figure the
same; the VCM bench 0.450 / 0.642 / 0.713 mV at 0.7 / 0.85 / 1.0 V. (Noise repeats only within its error: trnoise
cannot be seeded.)

Against main's extracted cell (same check): energy 229/188/295 → 158/138/189 fJ, delay 1.55/1.85/1.46 →
1.15/1.41/1.06 ns (main's tt delay, 1.55 ns, failed too), noise 0.47/0.49/0.29 → 0.45/0.61/0.40 mV, offset
5.3/5.5/6.1 → 5.6/5.1/7.2 mV, kick 12.6/9.1/18.3 → 13.1/9.6/18.0 mV, area 119.0 → 113.7 µm².

### Margins (thin ones first)

- CLK-Q at ss/125/1.62 after extraction: 1.41 ns against 1.5 (6 %). Nominal trip there +1.3 mV, so the −5 mV case
  is 3.7 mV from it; with M3 0.8/0.25 and MD 1.55 the ss delay was 1.37 ns but the ff trip went to −5.4 mV (the
  −5 mV case then decides wrong: delay row inf).
- Kickback at ff/−40/1.98 after extraction: 18.0 mV against 20. MKR 0.42/0.45 (faster KD) gave 20.9–21.6 mV there.
- Nominal extracted trip point −0.7 / +1.3 / −3.4 mV (tt/ss/ff, bisection, no mismatch); the ff MC mean of the
  check's 10 runs is −5.1 mV (σ 5.1): offset 7.2 mV. The schematic's ss mean is +4.8 mV (offset 8.1 mV, limit 10).
- Energy at ff/−40/1.98 after extraction: 189 fJ against 200 (11 fJ ≈ 2.8 fF of switched wiring at 1.98 V).
- Offset with larger samples (seeds 1–30 and 1–100, the check's draws plus more): extracted, 30 runs: 5.86 /
  5.62 / 7.38 mV (σ 5.38 / 5.62 / 5.37, μ −2.31 / −0.17 / −5.07) at tt/ss/ff; schematic, 100 runs: 5.94 / 7.50 /
  6.58 mV (σ 5.94 / 6.30 / 5.86, μ +0.12 / +4.08 / −3.00).
- Where the offset comes from (schematic, ss/125/1.62, nominal models, trip shift per mV of gate offset on one
  device, +10 mV applied, bisection step 0.2 mV): M1 −0.96, M6 +0.098, MLP1 +0.039, MD1 −0.039, MDP1 −0.020, M10
  and MLN1 0 (below the step). The pair is most of it; M6/M7 reach the input through a gain of ~10; M10/M11 no
  longer matter (they only hold and reset).

## Where the extracted energy and delay go now (final layout, ±5 mV, C cards of one net group deleted)

Extracted wiring C per net (fF, all C cards touching the net; coupling counted on both nets):

| layout | CLK | CLKB | KD | DIN / DIP | SP (SPP / SPN) | OUTP / OUTN | TAIL | switched sum |
|---|---|---|---|---|---|---|---|---|
| main | 6.43 | 1.41 | 2.60 | 2.88 / 2.77 | 5.54 | 2.24 / 2.37 | 1.84 | 28.1 |
| h-dt4 | 4.18 | — | 3.40 | 2.76 / 2.60 | 2.75 / 2.73 | 2.55 / 2.61 | 1.88 | 25.5 |

So the wiring shrank by ~10 % only; what changed is what each fF costs. Energy (fJ) and worst CLK-Q (ns) with the
C cards of one net group removed from a scratch copy of the PEX netlist:

| C removed on | main tt/ss/ff fJ | main ss ns | h-dt4 tt/ss/ff fJ | h-dt4 ss ns |
|---|---|---|---|---|
| nothing (the cell) | 229 / 188 / 295 | 1.85 | 158 / 138 / 189 | 1.41 |
| every net | 143 / 121 / 180 | 1.28 | 98 / 87 / 114 | 0.85 |
| DIN, DIP | 194 / 162 / 235 ¹ | 1.85 | 136 / 117 / 156 ¹ | 1.19 |
| CLK | 200 / 165 / 257 | 1.79 | 145 / 128 / 169 | 1.55 ² |
| OUTP, OUTN | 217 / 178 / 278 | 1.60 | 145 / 126 / 172 | 1.14 |
| SP (SPP, SPN) | 213 / 176 / 273 | 1.74 | 141 / 124 / 167 | 1.33 |
| KD | 221 / 182 / 286 | 1.96 | 151 / 131 / 180 | 1.38 |
| CLKB | 222 / 183 / 287 | 1.87 | — | — |
| TAIL | 225 / 184 / 291 | 1.84 | 155 / 134 / 186 | 1.36 |

¹ −5 mV decides wrong at tt and ff in main, at ff in h-dt4: the Di wiring also moves the trip point.
² without CLK's couplings the trip moves and the −5 mV case comes nearer to it.
At ff the Di wiring now costs 33 fJ for 5.4 fF (6.2 fJ/fF, main 10.6), CLK 20 fJ for 4.2 fF, SPP/SPN 22 fJ for 5.5 fF,
the outputs 17 fJ for 5.2 fF. The delay at ss is the Di (0.22 ns) and output (0.27 ns) wiring: the latch's own
cross-coupling puts 0.91 fF between OUTP and OUTN (latch sub-layout, shared with the other rivals, untouched).

## Variants measured this session (not kept unless said)

Schematic, ±5 mV, energy tt/ss/ff fJ, worst delay ns, offset rms at ss/125/1.62 (σ and μ of the MC, seed 1).

With main's second stage (weak MT2 into one SP), main = 139/118/173 fJ, 0.88/1.12/0.76 ns, 7.31 mV (20 runs):

| change | energy | delay | ss offset | note |
|---|---|---|---|---|
| M10 0.6/0.3 | 125/107/154 | 0.77/0.99/0.65 | 8.00 (20) | |
| M10 0.5/0.2 | 117/102/144 | 0.70/0.92/0.58 | 8.13 (20) | |
| M1 2.75/0.4 as 2 fingers | 133/112/167 | 0.85/1.06/0.73 | 7.49 (20) | laid out: the wider input band made CLK/KD/Di longer (27.6 against 24.1 fF) |
| M1 1.94/0.57 (same W·L) | 141/117/182 | 1.02/1.23/0.93 | 7.32 (20) | the untried "longer pair": slower and no cheaper |
| MD 0.63/1.0 (same W·L) | 135/115/169 | — | 7.27 (20) | kick +2 mV |
| MT2 as a PMOS pass from CLK, gate VSS (no CLKB) | 135/116/168 | 0.88/1.12/0.76 | 6.99 (20) | |
| same, MT2 0.42/0.6 | 123/106/153 | 0.92/1.17/0.78 | 7.77 (20) | |
| MT2 0.42/0.6 | 128/110/160 | 0.92/1.18/0.78 | 7.87 (20) | |
| M3 0.42/0.15 | 132/113/166 | 0.78/1.04/0.69 | 8.02 (20) | |
| MLP 0.84/0.15, 0.6/0.3 | 144/123/180, 134/116/164 | —, 1.03/1.31/0.87 | 7.22, 6.93 (20) | the latch PMOS are not the offset |
| pass-MT2 + M10 0.6/0.25 ("C5") | 119/103/145 | 0.75/0.97/0.63 | 7.67 (30, check) | VCM 0.55/0.54/0.82 mV; extracted 193/161/244 fJ, 1.37/1.68/1.23 ns (best floorplan) |
| C5 + M6 0.42 / MT2 0.42/0.4 / M10 0.5/0.25 | −5 / −5 / −4 fJ at ff | ~same | 7.97 / 8.19 / 8.39 (40) | |
| no MD, no MKR (MDP only) | 98/85/121 | — | — | trip +27 mV, kick 31–41 mV: MD is needed |
| MKR as PMOS pass (gate VSS, KD to VDD) | 110/104/134 | — | — | trip +8..+14 mV (KD starts late) |
| MT2 split into a mirrored pair 2 × 0.42/0.6 | +7/+4/+13 | — | — | for a symmetric layout; its gate area costs CLK charge |

With the split second stage (no MT2) at C5's other sizes (C5: main with MT2 as a pass from CLK and M10 0.6/0.25; M3 0.42/0.25, MD 1.25, M6 0.6):
93/84/106 fJ, 0.85/1.14/0.66 ns, 7.54 mV (20 runs):

| change | energy | delay | ss offset (20 runs) | note |
|---|---|---|---|---|
| M6 1.0/0.15 | 98/88/112 | 0.82/1.07/0.67 | 7.28 | |
| M10 0.5/0.2 | 90/82/102 | 0.80/1.09/0.61 | 7.61 | |
| M6 1.0, M10 0.42/0.2 | 93/85/107 | 0.75/1.01/0.61 | 7.41 | kept |
| M3 0.42/0.15 | 93/85/105 | 0.81/1.19/0.61 | 8.82 | trip +4.6 mV at ss: MD must follow the tail |
| MLN 0.75/0.15 | 95/86/108 | 0.87/1.16/0.67 | 7.55 | |

Then at M6 1.0, M10 0.42/0.2 (93/85/107 fJ, 0.75/1.01/0.61 ns, 7.41 mV):

| change | energy | delay | ss offset | note |
|---|---|---|---|---|
| M10 0.42/0.3 | 95/86/109 | 0.79/1.04/0.64 | 7.32 (20) | |
| M6 1.5/0.15 | 99/89/114 | 0.76/0.99/0.62 | 7.32 (20) | laid out: area 120.2 µm², ss delay 1.71 ns |
| MLN 0.75 / MLP 0.6 | 96/86/109 / 95/86/109 | 1.03 / 0.98 at ss | 7.38 / 7.50 (20) | laid out (both): ss 1.72 ns |
| M3 0.42/0.2 | 93/84/106 | 0.74/1.01/0.58 | 7.91 (20) | trip +3.2 mV at ss |
| M3 0.6/0.25 | 96/89/109 | 0.71/1.14/0.54 | 8.86 (20) | trip +5.0 mV at ss |
| M3 0.7/0.2, MD 1.5/0.5 | 97/90/112 | 0.59/0.92/0.52 | 7.64 (40) | kept; the check (30 runs) gives 8.10 mV |
| M3 0.8/0.25, MD 1.5/0.5 | 99/91/115 | 0.60/0.90/0.53 | 7.45 (40) | laid out: ff kick 19.1 mV |

Extracted (Magic R+C; the committed floorplan without 'top_pins' except the last row), energy fJ / worst delay ns /
kick mV at tt/ss/ff, nominal trip mV (bisection, no mismatch):

| sizes | energy | delay | kick | trip | note |
|---|---|---|---|---|---|
| split stage, M3 0.42/0.25, MD 1.25 (no top pins, MKR left) | 152/132/182 | 1.37/1.71/1.23 | 12.6/10.1/18.3 | +0.5/+1.1/−1.7 | ss delay fails |
| M3 0.6/0.25, MD 1.4 | 156/134/187 | 1.27/1.50/1.18 | 12.4/8.8/18.2 | −1.3/+0.3/−3.8 | |
| M3 0.8/0.25, MD 1.55 | 160/137/192 | 1.19/1.37/1.11 | 12.6/9.2/18.1 | −2.2/+0.5/−5.4 | −5 mV decides wrong at ff |
| M3 0.6–0.8, MKR 0.42/0.45–0.5 | 153–157/133–136/183–189 | 1.16–1.29/1.37–1.53/1.09–1.21 | 20.0–21.6 at ff | | kick fails at ff |
| M3 0.7/0.25, MDP 0.6–0.8 or 1.0/0.6, MD 1.5–1.55 | 161–166/138–142/194–201 | 1.21–1.27/1.42–1.47 | 16.2–17.4 at ff | −2.1..−1.3 / ~0 / −5.0..−4.2 | the ss–ff trip spread is not MDP's |
| M3 0.7/0.2, MD 1.5 | 157/136/189 | 1.16/1.40/1.11 | 11.6/8.3/16.8 | −1.5/+1.3/−4.6 | |
| **M3 0.7/0.2, MD 1.5, 'top_pins' (committed)** | 158/138/189 | 1.15/1.41/1.06 | 13.1/9.6/18.0 | −0.7/+1.3/−3.4 | |

Floorplans tried (same four-band framework): moving M4/M5, M6/M7, MDP between the p bands, MT2 on the axis of the
first p band, the latch's p band at the bottom, router beside/cross costs 1–20: the switched wiring stayed at
24–31 fF in every case (route length × ~0.16–0.20 fF/µm, plus 1–2 fF per net in the devices' own li, poly and pads).
The wiring could not be halved within this generator; the crowbar could be removed.

## Not done / left as found

- `latch.spice.j2`'s header still says "Double tail: SP = weak clocked PMOS tail + two Di-gated PMOS": that comment is
  rendered into every rival's netlist, so changing it would change the StrongARM and dynamic-bias netlists (and
  invalidate their records). The double tail now includes the latch in its split_sp form.
- `report/` (compare.md, signoff.md, datasheets, layout_doubletail.png) and README's answer table still show main's
  double tail: they are regenerated by `chimla compare --out report/` (not run here: every rival's records).
- The hand analysis (`chimla size`) now refers the second stage through M6/M7 (pfet) and prints 11.3 mV for the
  offset, a hand FAIL (50 mV pfet pair sigma at 1.0/0.15 over its gain A = 5.2; the measured referral is ~10, see
  Margins; measured 8.1 mV at ss with 30 runs, 7.5 with 100). Its kickback estimate fails as on main (34.8 mV here,
  25.9 on main; measured 8–13 mV).


## Previous session (h-dt3): a new second stage, and what it still missed

Commit of this note: branch h-dt3. Sizes in sizes/doubletail.yaml (written by `chimla size`), layout from
chimla/layout/floorplan.py. DRC 0 (KLayout sky130A_mr full deck) and 0 (Magic), netgen "Circuits match uniquely"
without property errors, area 119.0 µm² (limit 120). **The extracted cell still fails two rows: energy (226 / 185 /
290 fJ at tt / ss / ff) and the delay at ss/125/1.62 (1.62 ns).** The schematic meets every row at the three short
corners.

### What changed in the cell (doubletail.spice.j2)

| before (h-dt2) | now | why |
|---|---|---|
| KD = CLK through two inverters (MCKP/MCKN → CLKB → MKP/MKN) | KD = CLK through one always-on NMOS MKR 0.42/0.6 (as the StrongARM) | no KD inverter, its crowbar and its net; long, so KD does not lead TAIL at ff/−40 (0.42/0.3: 24.0 mV extracted kick at ff) |
| late compensator: inverters MIP/MIN on DIN/DIP driving DNB/DPB, dummies MDL | PMOS dummies MDP 1.0/0.8 on SP, gates INP/INN | SP rises when the pair's drains reach ground, i.e. when the pair's triode charge is drawn; no inverter, no DNB/DPB net |
| early compensator MDC on CLK + MD 0.85/0.4 on KD | MD 1.25/0.5 on KD only | MDC returned its charge before TAIL fell (spike) |
| latch tail MT2 1.0/0.15 from CLKB (a switch) | weak MT2 0.42/0.3 from CLKB **plus** M6/M7 0.6/0.15, PMOS gated by DIN/DIP, VDD → SP | see below |
| M3 0.7/0.15, M10 0.8/0.3, MLP 0.42/0.3 | M3 0.5/0.15, M10 1.0/0.3, MLP 0.42/0.15 | offset and noise at ss (below); latch speed |

Second stage: with M6/M7 alone (the lead's variant, no CLKB at all) SP rises only as Di fall below VDD-|Vthp|;
the latch PMOS then steer the current at a few tens of mV of overdrive and their mismatch dominates. Measured
(schematic, 20 runs seed 1, ss/125/1.62): 28 mV at M10 0.42/0.2, MLP 0.9/0.15, M6 1.0; 15-16 mV with M10 1.0/0.3,
or MLP 0.9/0.5, or M6 2.0; 7.9 mV only with all three, and then CLK-Q 1.39/2.04 ns (tt/ss) on the schematic. An
NMOS follower from CLK onto SP (no inverter) lifts SP to 0.78 V at ss only: 19-21 mV. The weak MT2 lifts SP to
~1.2 V at the CLK edge, so the outputs integrate the M10/M11 current difference while Di fall, and M6/M7 take SP
to VDD for the regeneration. MT2 as a PMOS pass from CLK with its gate at VSS (no CLKB inverter) gives the same
waveforms and −6 fJ on the schematic, but the three layouts tried with it came out asymmetric (extracted trip −3 to
−14 mV); not kept.

Offset needs larger samples than the check's: with M3 0.7/0.15, M10 0.6/0.3 the check (30 runs, seed 1) gave
8.6/11.1/7.2 mV and noise 1.41 mV at ss; 100 runs gave 8.6/11.9/6.8 mV (tt/ss/ff). The same CLKB-tail cell of
h-dt2 gives 6.9/7.6/7.6 mV at 100 runs (schematic) and 8.0 mV at ss extracted (100 runs; 12.0 at 10 runs). M3
0.5/0.15 (lower pair overdrive, longer integration) and M10 1.0/0.3 bring ss to 8.1 mV at 100 runs (MKR 0.42/0.3);
with the final MKR 0.42/0.6 KD lags more at ss and the trip moves by +3 mV there (below).

### Sign-off tables (chimla check, seed 1)

Schematic, 30 runs (`chimla check --view schematic --corner short --runs 30 --topology doubletail`):

| corner | noise mV | offset mV (σ/μ) | delay ns | energy fJ | kick mV | area µm² | margin σ |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | 0.488 | 7.66 (7.44/+1.82) | 0.757 | 131 | 11.1 | 119 | 105 |
| ss/125/1.62 | 0.778 | 9.28 (8.61/+3.47) | 1.04 | 112 | 13.0 | 119 | 65.1 |
| ff/−40/1.98 | 0.392 | 6.71 (6.71/−0.08) | 0.649 | 163 | 12.7 | 119 | 119 |

Noise repeats only within its error (ngspice's trnoise cannot be seeded): a second run of the same check gave
0.491 / 0.811 / 0.284 mV; every other figure was the same.

Extracted (Magic R+C), 10 runs (`chimla check --view extracted --corner short --runs 10 --topology doubletail`):

| corner | noise mV | offset mV (σ/μ) | delay ns | energy fJ | kick mV | area µm² | margin σ |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | 0.405 | 4.91 (4.30/−2.38) | 1.37 | **226** | 11.6 | 119 | 180 |
| ss/125/1.62 | 0.578 | 4.93 (4.93/−0.16) | **1.62** | 185 | 9.65 | 119 | 107 |
| ff/−40/1.98 | 0.389 | 6.80 (4.38/−5.20) | 1.33 | **290** | 16.7 | 119 | 182 |

(After merging main the same check gave noise 0.386 / 0.644 / 0.310 mV and every other figure unchanged.)

Bold: fails. Against h-dt2's extracted cell: noise inf → 0.39-0.58 mV, offset 9.9/12.0/10.0 → 4.9/4.9/6.8 mV
(10 runs), margin 0 → ≥107 σ, delay 1.75/1.8/inf → 1.37/1.62/1.33 ns, energy 283/228/356 → 226/185/290 fJ,
kickback 12.5/14.0/12.4 → 11.6/9.7/16.7 mV. The extracted trip point sits 2-5 mV below the schematic's: coupling
asymmetries of the routed cell (KD–DIN 0.34 fF against KD–DIP 0.01, CLK–DIN 0.31 against 0.39, SP–DIN/DIP
0.19/0.21). The offset at ss/125/1.62 has the least margin on the schematic. With 100 runs (seed 1, one ngspice process per
corner, so other draws than the check's): 6.83 / 8.60 / 6.16 mV rms on the schematic (μ +0.9 / +2.9 / −1.2) and
7.33 mV at ss after extraction (σ 7.12, μ +1.74).

Two trims measured on the way (same layout family): M10 0.6/0.3, M3 0.7/0.15 gave 199/166/251 fJ and 1.09/1.39/
1.03 ns extracted but failed the schematic at ss (offset 11.1 mV, noise 1.41 mV, 30 runs); MD 1.35/0.5 with MKR
0.42/0.6 moved the extracted trip at ff to −7.3 mV, and the −5 mV case then decided wrong there (delay inf).

### Where the extracted energy goes (sizes of M3 0.7 / M10 0.6, C-only extraction, ff/−40/1.98, ±5 mV)

Measured by deleting the extracted C cards of one net at a time (254 fJ with all of them):

| wiring C removed on | energy fJ | saved |
|---|---|---|
| every net | 149 | 105 |
| DIN, DIP (3.0 fF each) | 208 | 46 |
| CLK (6.4 fF) | 222 | 33 |
| OUTP, OUTN (2.4 fF each) | 239 | 15 |
| SP (4.0 fF) | 241 | 13 |
| KD (3.4 fF) | 243 | 11 |
| CLKB (1.7 fF) | 244 | 10 |
| TAIL (1.8 fF) | 250 | 4 |

The Di wiring costs twice its C·VDD²: it slows the Di fall, and the weak MT2's current flows through the latch
PMOS into M10/M11 for that much longer. The cell without any wiring C (149 fJ) is already 75 % of the limit at
ff; the wiring of this floorplan (~28 fF switched) adds ~105-130 fJ. With MT2 weaker (0.42/1.0) the extracted
energy drops by 21 fJ at ff but the offset at ss rises to 17.8 mV (10 runs): the second stage needs that current.

### Variants tried this session (none kept unless said)

Schematic, ±5 mV, energy tt/ss/ff fJ; delay at ±5 mV; offset rms, 20 runs seed 1 unless said.

| variant | energy | kick mV | delay ns | offset mV | note |
|---|---|---|---|---|---|
| no CLKB: M6/M7 only, MKR+MD (or MDC), no late compensator | 71-98 | 38-48 | — | — | trip +14..+22 mV: the pair's Miller (−19 mV) and late triode charge (−15 mV) stay |
| same + PMOS dummies on SP (MDP) | 93-112 | 14-19 | 0.67/0.91/0.49 | 16/28 (tt/ss) | extracted (own layout): 150-158/130-137/176-183 fJ, delay 1.1/1.3/0.9, offset 12.9/24.4/6.4 (10 runs) |
| SP = NAND(DIN, DIP) (SP held low in reset) | +8-10 | same | +0.15 ns | — | slower, dearer |
| NMOS dummies on SP (overlap only: SP idles at ~0.35 V) | +9-10 | 24-27 | 1.41/1.95/0.91 | — | SP load slows the latch |
| PMOS dummies across OUTP/OUTN | +38 at ff | −7 | — | — | they conduct between the outputs after the decision |
| PMOS dummies from each input to each output (4) | +6-7 | −2 | +0.1-0.15 | — | too little charge for the load they add |
| MDC on CLK instead of MD on KD | — | 21-23 | — | — | +22 mV spike at the CLK edge, before TAIL falls |
| latch NMOS sources on DIP/DIN instead of VSS | 700/434/1129 | — | — | — | static path VDD–M4–Di–MLN–OUT–M10 in reset |
| MKR drawn as a mirrored pair (2 × 0.42/0.6) | +18 extracted | — | — | — | more KD wire; trip unchanged |
| router beside_cost 20/40 | — | — | — | — | KD–DIP stays 0.18-0.20 fF: it comes from placement (MKR a single at one band end) |

What would come next: (1) a floorplan whose clock and Di wires are short — the device-only cell is 149 fJ, so
≤200 fJ at ff leaves ~13 fF of switched wiring for CLK, KD, SP, DIN/DIP, OUTP/OUTN together (today ~28 fF);
(2) SP lifted without the CLKB inverter (MT2 as a pass from CLK, gate VSS) once the layout keeps SP and CLK
symmetric; (3) the ss delay: the weak tail M3 0.5/0.15 and M10 1.0/0.3 that the ss offset and noise need make Di
fall slowly there (0.8 V after 1 ns); with M3 0.7 / M10 0.6 the extracted ss delay was 1.39 ns but the schematic
failed offset and noise at ss. Both rows pull M3 and M10 in opposite directions; a larger pair gain at lower
current (longer pair, same W·L) is the untried way out.

## Earlier session (h-dt2): the CLKB-tail double tail

Measured on the sizes and layout of commit c584985 (sizes/doubletail.yaml unchanged). Nothing in this note
changes the design; it records the measurements, so the next attempt starts from them.

### Sign-off tables (chimla check, seed 1)

Schematic, 30 runs:

| corner | noise mV | offset mV (σ/μ) | delay ns | energy fJ | kick mV | area µm² | margin σ |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | 0.582 | 7.45 (7.43/+0.55) | 0.757 | 152 | 12.4 | 117 | 105 |
| ss/125/1.62 | 0.953 | 8.51 (8.19/+2.30) | 1.01 | 128 | 15.4 | 117 | 69.5 |
| ff/−40/1.98 | 0.349 | 7.45 (7.02/−2.52) | 0.717 | 188 | 9.26 | 117 | 114 |

Extracted, 10 runs (DRC 0/0, LVS unique match):

| corner | noise mV | offset mV (σ/μ) | delay ns | energy fJ | kick mV | area µm² | margin σ |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | inf | 9.93 (9.90/−0.70) | 1.75 | 283 | 12.5 | 117 | 0 |
| ss/125/1.62 | inf | 12.0 (11.69/+2.71) | 1.8 | 228 | 14.0 | 117 | 0 |
| ff/−40/1.98 | inf | 10.0 (8.85/−4.75) | inf | 356 | 12.4 | 117 | 0 |

### Where the energy goes (C-only extraction, ±5 mV sweep, no mismatch)

| netlist | tt fJ | ss fJ | ff fJ | delay tt/ss/ff ns |
|---|---|---|---|---|
| schematic | 152 | 128 | 188 | 0.76 / 1.01 / 0.72 |
| extracted, all wiring C removed | 167 | 144 | 203 | 0.78 / 1.08 / 0.73 |
| extracted | 296 | 242 | 369 | 1.43 / 1.73 / 1.28 |
| extracted without the KD inverter, MD, MIP/MIN/MDL and their nets (no compensation: kick 54 mV) | 193 | — | 240 | 0.93 / — / 0.82 |
| same, all wiring C removed too | 113 | — | 137 | 0.60 / — / 0.52 |

- Short-circuit current is not the cost: the latch PMOS or MT2 made 1.0 µm long on the extracted netlist
  lowers the energy by 20 fJ only. The energy is C·VDD² of the nets that swing every cycle.
- The double-tail core with no kick compensation at all (CLK, CLKB, TAIL, DIN/DIP, SP, outputs) already draws
  240 fJ at ff/−40/1.98 with this layout's wiring. Its devices alone draw 137 fJ, which leaves ≈63 fJ at ff for
  the compensation and every wire: at 1.98 V that is ≈16 fF of switched capacitance in all. Today the core's own
  wiring accounts for ≈104 fJ (≈26 fF) and the compensators with their nets for another ≈90 fJ.
- So no single measure reaches the limit. The energy row needs the compensation made nearly free *and* the
  core's wiring cut by more than half, and each has to be done without changing the kick balance.

### Things tried that did not help enough (none kept)

Schematic, ±5 mV sweep, energy tt/ss/ff fJ, kick tt/ss/ff mV:

| change | energy | kick | trip point | comment |
|---|---|---|---|---|
| no late compensator (MIP/MIN/MDL) | 128/109/156 | 31/34/28 | −1..0 / +1..+5 / −5..−1 | kick fails: the pair's triode charge at the end of evaluation stays |
| same, MD 1.2 µm | 133/115/156 | 21/24/21 | −10..−5 at tt | early overshoot and large trip shift |
| KD kept, late compensator replaced by dummies on OUTP/OUTN (4 × 0.6/0.15) | 133/113/162 | 20/24/18 | −5..−1 / +0.1..+1 / −5..−1 | kick over 20 at ss |
| no KD, no late; dummies on SP (2 × 3.0/0.15) and on the outputs (4 × 0.6/0.15) | 121/102/143 | 17/21/26 | −10..−5 / −5..−1 / < −10 | corner spread of the trip point ≈10 mV |
| MD moved from KD to SP (2.4/0.4), late compensator kept | 138/115/175 | 16/20/16 | like today | −14 fJ; the schematic's ss kick margin goes |

Laid out and extracted (C only):

| change | area µm² | energy tt/ss/ff fJ | note |
|---|---|---|---|
| SP + output dummies (no KD, no late) | 177 | 273/224/318 | outputs carry 9.6 fF each: the INP/INN dummies spread the output nets |
| router beside_cost 8, quiet_cross_cost 10 (the StrongARM settings) | 115.5 | 294/240/363 | coupling asymmetry (CLK–OUTP, KD–DIP, CLKB–DIP) stays |
| same router costs, plus the CLKB inverter's NMOS moved into the latch band | 115.5 | 286/239/359 | |
| precharge PMOS band right above the pair | 157 | 293/240/363 | an extra band: area fails and the wiring does not shrink |
| M1 as 2 fingers | 109.5 | 310/255/383 | −6 fJ in the schematic, but the router's wiring went up |

### The other failing rows

- The trip point moves with extraction (mean −0.7 / +2.7 / −4.75 mV at tt/ss/ff) because wiring couples the
  switching nets onto the floating INP (CLK 0.12 fF, KD 0.05, DIN 0.07, …) and onto one side of the
  differential nets (KD–DIP 0.19 fF against KD–DIN 0.00; CLKB–DIP 0.26 against 0.10; CLK–OUTP 0.86 against 0.51).
  Removing the MDC compensator, or halving its length, moves the trip point by 5–10 mV in either direction:
  the compensators would have to be trimmed again on the extracted cell, as the StrongARM's were.
- Delay at ss is 1.7–1.9 ns even where the trip point is near zero: the wiring on Di and CLKB slows the
  pre-amp and the latch (wiring removed: 1.08 ns). The noise bench leaves its strobes unresolved (inf), so the
  margin row is 0 at every corner.
