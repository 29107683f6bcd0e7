# Double tail after extraction: why it fails, and what was tried (h-dt2)

Measured on the sizes and layout of commit c584985 (sizes/doubletail.yaml unchanged). Nothing in this note
changes the design; it records the measurements, so the next attempt starts from them.

## Sign-off tables (chimla check, seed 1)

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

## Where the energy goes (C-only extraction, ±5 mV sweep, no mismatch)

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

## Things tried that did not help enough (none kept)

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

## The other failing rows

- The trip point moves with extraction (mean −0.7 / +2.7 / −4.75 mV at tt/ss/ff) because wiring couples the
  switching nets onto the floating INP (CLK 0.12 fF, KD 0.05, DIN 0.07, …) and onto one side of the
  differential nets (KD–DIP 0.19 fF against KD–DIN 0.00; CLKB–DIP 0.26 against 0.10; CLK–OUTP 0.86 against 0.51).
  Removing the MDC compensator, or halving its length, moves the trip point by 5–10 mV in either direction:
  the compensators would have to be trimmed again on the extracted cell, as the StrongARM's were.
- Delay at ss is 1.7–1.9 ns even where the trip point is near zero: the wiring on Di and CLKB slows the
  pre-amp and the latch (wiring removed: 1.08 ns). The noise bench leaves its strobes unresolved (inf), so the
  margin row is 0 at every corner.
