# Dynamic-bias double tail after extraction: why it does not meet the specification

Session of 2026-12-16. The design on main is the one of commit c584985 (Ctail side 7.0 µm, one-finger pair);
the attempts below are commits on branch `h-db2` (not merged: none passed both views).

## Measured at the current sizes (seed 1)

Schematic, 30-run MC — every row passes:

| corner | noise mV | offset mV | delay ns | energy fJ | kick mV | area µm² | margin σ |
|---|---|---|---|---|---|---|---|
| tt/27/1.8 | 0.508 | 6.01 | 0.90 | 116 | 13.8 | 98.6 | 140 |
| ss/125/1.62 | 0.76 | 9.64 | 1.22 | 95 | 16.8 | 98.6 | 82.9 |
| ff/−40/1.98 | 0.426 | 5.35 | 1.01 | 160 | 11.0 | 98.6 | 159 |

Extracted (Magic R+C), 10-run MC — noise, delay, energy and margin fail (noise "inf" = no decision in the
short noise window; measured before the noise bench re-ran such points at a longer period):

| corner | noise | offset mV | delay ns | energy fJ | kick mV | margin σ |
|---|---|---|---|---|---|---|
| tt | inf | 8.22 | 3.38 | 274 | 11.5 | 0 |
| ss | inf | 10.8 | 2.13 | 171 | 13.5 | 0 |
| ff | inf | 8.81 | inf | 444 | 11.2 | 0 |

## The cause

The cell sits on a cliff after extraction. Wiring adds ~70 % to the Di node capacitance; Ctail then fills
before Di falls below M10/M11's threshold (Di stalls at 0.6–0.8 V), so M10/M11 fight the latch PMOS for the rest
of evaluation: that crowbar is ~70 fJ of the evaluation energy at ff, and the slow release is the delay. Energy
cost of each net's wiring (extracted tt, cliff removed): CLK 29 fJ, Di 28, CLKB 21, outputs 13, VDD 12, KD 10.
A 0.4 fF Di imbalance (DIN vs DIP) moves the extracted trip point by 10 mV.

## What was tried

- Best extracted candidate (`f6ad122`): KD from CLK through a 0.42/0.4 NMOS (no CLKB→KD inverter), CLK→CLKB
  inverter 0.42/0.42, two-finger pair, M4/M10 0.42, Ctail side 8.5, MD 1.1/0.3, MT2 0.42/0.4, M1 beside the tail
  switch: extracted delay 1.28/1.38/1.48 ns (pass), energy 181/142/250 fJ (ff fails), kick 21.1/19.8/22.5 mV,
  offset 10.6/14.2/9.28 mV, noise 0.53/inf/0.32 mV (tt/ss/ff). Its schematic fails at ss: noise 1.2 mV,
  offset 12.7 mV, kick 20.5 mV.
- Re-trims of MD, M10, MT2 and the finger count for the schematic (`3a71ffc`..`555df0d`): the best schematic
  reached noise 1.01 mV at ss with every other row passing; each fix for the schematic made the extracted cell
  worse (last: 1.98 ns / 213 fJ at tt, inf / 308 fJ at ff).
- ~25 re-orderings of devices and bands, all DRC/LVS clean: energy moved by ±10 % only. A 2 µm MIM extracts
  the same net capacitances (the MIM's VSS plate is not the wiring problem).

## What might close it (not verified)

A floorplan that brings the Di wiring to ~1 fF and CLK/CLKB to about half (the extracted Di C close to the
schematic's); a kickback compensator whose return does not shift between ss and ff; M10 0.6/0.25 brings the
extracted ss offset to ~9 mV at the cost of ~0.3 ns and 16–36 fJ.
