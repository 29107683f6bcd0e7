# Double tail after extraction (h-dt3): a new second stage, and what it still misses

Commit of this note: branch h-dt3. Sizes in sizes/doubletail.yaml (written by `chimla size`), layout from
chimla/layout/floorplan.py. DRC 0 (KLayout sky130A_mr full deck) and 0 (Magic), netgen "Circuits match uniquely"
without property errors, area 119.0 µm² (limit 120). **The extracted cell still fails two rows: energy (226 / 185 /
290 fJ at tt / ss / ff) and the delay at ss/125/1.62 (1.62 ns).** The schematic meets every row at the three short
corners.

## What changed in the cell (doubletail.spice.j2)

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

## Sign-off tables (chimla check, seed 1)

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

## Where the extracted energy goes (sizes of M3 0.7 / M10 0.6, C-only extraction, ff/−40/1.98, ±5 mV)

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

## Variants tried this session (none kept unless said)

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

## Previous session (h-dt2): the CLKB-tail double tail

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
