# Milestone 1 — the specification confirmed from hand analysis

Every number below is printed by `chimla size` (the arithmetic, line by line) from `tech/sky130.yaml`
and `spec/mlsa.yaml`; this page explains it and gives each row its verdict. After this milestone the
limits are fixed. All seven rows of the brief are **confirmed**; none is revised.

## Conditions fixed here

| condition | value | why |
|---|---|---|
| VDD | 1.8 V (corners 1.62 / 1.98 V) | the brief |
| strobe | 100 MHz, 50 % duty: 5 ns reset, 5 ns evaluation | the brief |
| ML | 50 fF, precharged, **floating** while the SA evaluates | as in a NOR array: the kick lands on a node nothing holds |
| VREF | 0.8 V, stiff (bench source) on INN | see "kickback": the pair's channel charge scales with VREF − Vth |
| VCM range | 0.7 … 1.0 V | VREF plus/minus the window the array's VREF generator needs |
| ΔVin for delay | 5 mV | the brief |
| output load | 2 fF on each of OUTP/OUTN (bench) | the next latch's input |
| search time | 2 ns from search-line edge to strobe | the ML precharges for 3 ns of the 5 ns reset, searches for 2 ns |

The three rivals share one latch (`chimla_latch`: MLP 1.0/0.15, MLN 0.5/0.15) and one input stage
(`input_pair.spice.j2`: M1/M2 2.75/0.40 and the kickback compensators). Units are µm. Sizes are those of
`sizes/*.yaml` at this commit; the first pass (M1 1.5/0.75) was too slow once junction and wiring capacitance
were counted, so the pair was shortened at the same W·L (same offset, same channel charge, 3.4× the current).

## Input-referred noise — ≤ 1 mV rms — confirmed

An integrating pre-amp: each side's drain current noise (4kTγ·gm) is integrated on Cp for the time T the
drain needs to fall by VDD − Vth, while the signal integrates as gm·ΔVin·T/Cp. Input-referred,
σ² = 4kTγ/(gm·T) with T = 2·Cp·(VDD − Vth)/I, i.e. σ² = 2kTγ / (Cp·(VDD − Vth)·gm/Id).
The reset noise kT/Cp adds, divided by the pre-amp gain.

| rival | Cp (fF) | gm/Id (1/V) | integration (mV) | reset kT/Cp ÷ A (mV) | total (mV) |
|---|---|---|---|---|---|
| strongarm | 5.20 | 8.0 | 0.362 | 0.092 | 0.37 |
| doubletail | 7.05 | 8.0 | 0.336 | 0.147 | 0.37 |
| dynbias | 6.70 | 8.0 | 0.345 | 0.026 | 0.35 |

0.38 mV against 1 mV leaves a factor 2.6; the lead paper measured 0.40/0.45 mV in 65 nm with Cp ≈ 12 fF.
The limit stands. Measured with device-noise sources checked against `.noise` (`chimla bench noise`):
see `report/schematic.md`.

## Offset sigma — ≤ 10 mV — confirmed

The kit puts `AGAUSS(0,1)·slope/sqrt(W·L·mult)` on vth0 with slope 3.356 mV·µm (nfet_01v8) and multiplies
it by the geometry factor (0.008·8/L + 0.992)(0.035·7/W + 0.965)(0.001·56/(W·L) + 0.999), which is 2.36 at
minimum size. For a pair, σ = √2·slope/√(WL)·geom.

- Input pair: budget 0.6 × 10 mV = 6 mV. At L = 0.40 the smallest W on a 0.25 µm step is 2.75:
  geom(2.75, 0.40) = 1.275, σ = 1.414 × 3.356 / √1.100 × 1.275 = **5.77 mV**.
- Next stage, referred through the pre-amp gain A:
  - StrongARM: the latch NMOS conduct once X has fallen by Vth and the pair integrates on until the outputs
    have fallen VDD/2: A = (gm/Id)(Vth + (1 + Cout/Cp)·VDD/2)/2 = 9.7; MLN 0.5/0.15 pair σ 62.5 mV → 6.4 mV;
    total **8.7 mV**.
  - Double tail: A = (VDD − Vth)(gm/Id)/2 = 5.2; M10/M11 at 0.5/0.15 (62.5 mV) would give 13.3 mV, over the
    limit — so the double tail's M10/M11 are 0.8/0.3 (18.3 mV → 3.5 mV). The latch PMOS pair MLP adds its
    current error 2·ΔVth/(VDD − Vthp) referred through M10's gm/Id and A: 0.42/0.3 (pfet pair 23.3 mV) → 0.9 mV;
    total **6.8 mV**. Why the MLP term: with the first sizes (MT2 0.42/0.3, MLP 1.0/0.15, the shared latch) the
    double tail measured 12.7 mV at ss/125 °C/1.62 V. A 20 mV gate step on each device, one at a time, moved the
    trip point by 0.53 × 20 mV for MLP, 0.13 × for M10, 0.005 × for MLN and 1.0 × for M1: weighted by each
    device's kit σ(Vth) that is MLP 11.8, M1 5.6, M10 3.1, MLN 0.3 mV (rss 13.4 mV). The weak MT2 let SP sag to
    ~1.0 V while the outputs rise, so the MLP pair steered MT2's current at low overdrive, and the pre-amp gain
    in front of it was ~1.9, not 5. The double tail's MT2 is now a switch (1.0/0.15) and its MLP narrow and long
    (0.42/0.3), so the pull-up current is set by the MLP at full overdrive; M3 0.7/0.15 lowers the pair's
    overdrive (more gain). The hand term is ~4× below the measured MLP share at ss (Vov is lower there).
  - Dynamic bias: A = 2·Ctail/Cp = 30.5; M10/M11 0.5/0.15 → 2.0 mV; total **6.1 mV**. (A longer M10 here
    stays on against the partly discharged Di nodes and pushed the energy to 204 fJ: measured, rejected.)

The spec row holds sqrt(σ² + μ²) of the Monte Carlo trip points about VREF: a systematic offset (kick,
asymmetry) is as harmful to an MLSA as a random one, so it counts. Measured: `report/schematic.md`.

## CLK-Q delay at 5 mV — ≤ 1.5 ns — confirmed

Delay = pre-amp integration + regeneration: t_pre = Cp·(VDD − Vth)/I(M1) with I = kn/2·(W/L)·Vov²
= 55.9 µA (Vov = 0.25 V at VREF 0.8 V); τ = Cout/gm_latch = 5.9 fF / 555 µS = 10.6 ps;
t = t_pre + τ·ln(VDD/2 / (A·5 mV)).

| rival | t_pre (ps) | A | t (ns) |
|---|---|---|---|
| strongarm | 121 | 9.7 | 0.15 |
| doubletail | 164 | 5.2 | 0.20 |
| dynbias | 156 | 30.5 | 0.17 |

The square law is optimistic (measured 0.6–0.9 ns at tt); the limit leaves room for the slow corner (ss, 125 °C, 1.62 V) and for the dynamic bias's weak-
inversion tail, which the square law does not see. Confirmed.

## Energy per decision — ≤ 200 fJ — confirmed

- Double tail: both Di nodes discharge fully: 2·Cp·VDD² = 2 × 7.05 × 1.8² = 45.7 fJ.
- Dynamic bias: 2·Cp·VDD² − VDD·Cp·(VD1 + VD2) = 43.4 − 1.8 × 6.70 × 0.5 = 37.4 fJ, with VD1 = VD2 = 0.25 V
  the end voltages Ctail is sized for (below).
- StrongARM: the two X nodes 2·Cp·VDD² = 33.7 fJ, plus the output that falls.
- Common: latch outputs and SP (Cout + 1 fF)·VDD² = 22.4 fJ, the clocked gates 18–24 fJ, and the kickback
  compensators' drive 21–31 fJ.

Totals 99 (dynbias) – 121 (strongarm) fJ, 109 for the doubletail, about half the limit. The lead paper's 2.8× advantage of the dynamic
bias comes from the pre-amp alone; here the shared latch, clock and compensators dilute it. Confirmed; the
extracted Cp replaces the estimate in the sign-off check.

### Ctail from the gain relation, with Cp back-annotated from the extraction

Ctail charges from Di+/Di− until the pair quenches at VS ≈ VCM − Vth: Ctail·Vq = Cp·(2·VDD − VD1 − VD2),
VD1 = VD2 = 0.25 V (below M10's threshold, so the latch is released). Cp is no longer an estimate: the wiring
part (2.60 fF per Di node, mean of DIN/DIP from `chimla.layout.cp_from_extraction('dynbias')`) is recorded in
`sizing.CP_EXTRACTED_FF`, and `tests/test_layout.py` fails when the extraction drifts more than 15 % from it.
Cp = 4.10 (devices) + 2.60 = 6.70 fF.

At VREF 0.8 V the pair works in weak inversion, and the quench point is not where the Di nodes should end:
measured I(M1) (2.75/0.40, Vg 0.8 V, Vd 1.5 V) per 50 mV of source rise, VS = 0 / 0.05 / 0.10 / 0.15 / 0.20 V:

| corner | I(M1) µA |
|---|---|
| tt 27 °C | 27.4 / 13.1 / 5.05 / 1.64 / 0.58 |
| ff −40 °C | 26.2 / 10.6 / 3.22 / 0.85 / 0.33 |
| ss 125 °C | 29.0 / 16.2 / 7.79 / 3.28 / 1.33 |

ff/−40 °C is the slow corner of this pre-amp (cold Vth), not ss. Sized at the quench point Vq = 0.8 − 0.5 − 0.1
= 0.20 V, Ctail = 6.70 × 3.10 / 0.20 = 104 fF, and the tail would stall where the pair gives 0.3 µA; for VCAP to
end at 0.12 V (≈ 2 µA at ff/−40 °C) it takes 6.70 × 3.10 / 0.12 = 173 fF, side 9.5 µm. Measured limits cap the
side at **7.0 µm (102.2 fF, gain 2·Ctail/Cp = 30.5)**:

- the schematic at ss/125 °C/1.62 V: a bigger Ctail keeps the pair conducting longer and it draws more charge
  from the floating ML than the compensators (trimmed at 6.5) return. Nominal trip / kickback: +3.4 mV / 14.8 mV
  at side 6.5, +4.4 / 16.8 at 7.0, +5.0 / 18.6 at 7.5; at side 8 `chimla check` measured offset 11.5 mV (30 runs,
  seed 1, mean +8.4 mV), kickback 20.2 mV, delay inf and noise 0.96 mV at ss — three rows lost;
- the planted fault "Ctail cut to a third" must still fail the noise row (tt: side 8 → 44 fF leaves 114 of 252
  strobes unresolved; side 9 → 56 fF resolves all but 2, σ 0.44 mV: not caught);
- the area row (side 9.5 draws 120.4 µm²).

The paper's 35 fF/12 fF (gain 5.8) assumed VCM ≈ 0.6 V of a 1.2 V supply.

### Dynamic bias after extraction: why it does not meet delay and energy

Measured 2026-12-16 with the PEX netlist swapped in (`cell=extracted_netlist('dynbias')`), ΔVin sweep, one cycle:

| step | tt/27/1.8 E fJ, delay ns, trip mV | ff/−40/1.98 E, delay, trip |
|---|---|---|
| schematic, side 6.5 | 121, 1.03, +0.3 | 179, 1.27, −3.4 |
| extracted, side 6.5 (before) | 292, inf (4.4), −6.5 | 437, inf, −11.0 |
| extracted, side 7, met2 kept off the MIM plate (this commit) | 274, 3.38, — | 444, inf, — |
| extracted, side 8, met2 kept off the MIM plate | 225, 2.17, −2.1 | 396, inf (3.3), −5.6 |
| extracted, side 9 (fault no longer caught) | 214, 1.71, −0.5 | 316, 2.24, −3.8 |
| side 9, MT2 L 1.0 instead of 0.5 | 199, 2.11, −0.5 | 269, 2.55, −3.6 |
| side 12 (≈ 150 µm² cell), netlist edit | 195, 1.32, −2.3 | 253, 1.38, −4.4 |

1. The Di nodes discharge at I/Cp with I in weak inversion (table above) and Cp doubled by the layout: device
   Cp measured from the slope ~2.5 fF in the schematic, ~5.2 fF extracted (wiring 2.4–2.8 fF, 1.3–1.9 fF of it
   to VSS: substrate and the MIM's met3 bottom plate, which covers the cell; the drawn pair drain is 1.11 µm²
   against 0.80 in the schematic's ad). As VCAP rises the current falls ~2.7× per 50 mV, so at ff/−40 °C the Di
   nodes are still at 1.2/1.5 V at the end of evaluation (schematic: 0.17 V).
2. While the Di nodes sit above M10/M11's threshold, M10 fights the latch PMOS through MT2: 20 µA (tt) to 30 µA
   (ff) for as long as both outputs are held, 60 fJ per ns at ff. A weaker MT2 trades delay for energy
   (table) and never gets both.
3. The clock nets' wiring: dropping the C of CLK/CLKB/KD from the extracted netlist (side 9, tt) takes the energy
   from 216 to 140 fJ; dropping the Di nodes' C to 187 fJ; dropping all wiring C to 107 fJ / 1.10 ns (ff: 138 fJ /
   0.77 ns). The met2 cost under the MIM plate (`plate_cost` in floorplan.py, dynbias only) cut CLK+CLKB+KD from
   18.1 to 14.0 fF. The rest is the band floorplan: the pair (bottom band), M10 (latch band) and M4 (top band)
   make each Di route ~13 µm in a 10 µm cell, and CLK reaches M3A, MDC, M4 and the CLKB inverter across all bands.
4. Trip point: DIP couples 0.17–0.26 fF to CLK and KD, DIN 0.01; DIN–VSS exceeds DIP–VSS by 0.4 fF (side 7).
   The MC mean at ff/−40 °C is −5.4 mV: the ff delay row reports inf on a wrong decision at −5 mV.

A larger Ctail alone does not close it: even at side 12 (300 fF, outside the area row) ff/−40 °C stays at 253 fJ.
Meeting both rows after extraction needs the wiring C of the Di and clock nets cut by roughly two thirds
(measured: 138 fJ / 0.77 ns at ff with none), i.e. a floorplan with M10/M4 beside the pair's drains and a short
clock spine, which the band floorplan does not give.

### Measured at this commit (side 7.0, 2026-12-16)

`chimla.check` measurements, one corner after another, offset = sqrt(σ² + μ²) of 30 MC runs from seed 1 (`<corner>_mm`);
noise is the schematic bench (it has no extracted view); area is the drawn cell. Corners: tt/27 °C/1.8 V,
ss/125 °C/1.62 V, ff/−40 °C/1.98 V.

| view | corner | noise mV | offset mV (σ/μ) | delay ns | energy fJ | kickback mV | area µm² | margin σ |
|---|---|---|---|---|---|---|---|---|
| schematic | tt | 0.63 | 6.01 (5.59/+2.22) | 0.90 | 116 | 13.8 | 98.6 | 140 |
| schematic | ss | 0.82 | 9.64 (7.17/+6.44) | 1.22 | 95 | 16.8 | 98.6 | 83 |
| schematic | ff | 0.40 | 5.35 (5.00/−1.92) | 1.01 | 160 | 11.0 | 98.6 | 160 |
| extracted | tt | — | 7.64 (7.50/−1.48) | **3.38** | **274** | 11.5 | 98.6 | 104 |
| extracted | ss | — | 9.11 (8.97/+1.59) | **2.13** | 171 | 13.5 | 98.6 | 63 |
| extracted | ff | — | 8.86 (7.01/−5.42) | **inf** | **444** | 11.2 | 98.6 | **−inf** |

The schematic meets every row at the three corners; the extracted cell fails delay (all corners), energy (tt, ff)
and, at ff/−40 °C, the margin row (the SA does not resolve the match/one-mismatch strobes in time). The side
that would help the extracted cell (9–12 µm, table above) costs the schematic three rows at ss and the planted
fault; none of the measured sizes meets both views.

## Kickback — ≤ 20 mV on a 50 fF match line — confirmed; resolved in the circuit

This is the row that pulls against offset. When CLK rises, the pair's channel forms and, as the drains
fall, the Miller charge follows: the pair draws Q = Cox·W·L·Vov + Cov·W·VDD = 3.53 fC from its gate, and a
double tail or StrongARM ends the evaluation with the pair in triode holding 3.99 fC. On a floating 50 fF
ML that is **66 mV**, three times the limit. The offset row asks for W·L ≥ 1.1 µm²; the kick asks for
W·L·Vov ≤ 0.1 µm²·V. No single size meets both (that is the brief's warning), and the spec is not moved:
the circuit resolves it.

1. **VREF = 0.8 V** (not 1.0 V) lowers Vov from ~0.45 to ~0.25 V: the charge falls by ~40 %. The NOR ML
   swings rail to rail (match stays at VDD, one mismatch falls through VREF within 2 ns), so a low VREF
   costs no margin.
2. **Charge-returning dummies** on each input (`input_pair.spice.j2`), gate on the input, source+drain tied
   to a node that rises while the pair takes charge: MDC (0.42/0.30) on CLK returns the early charge within
   the clock edge; MD on KD, CLK delayed by two inverters, returns the later part; in the StrongARM and the
   double tail, whose pair ends in triode, MDL (0.49/0.40) on inverters of the pair's own drains returns the
   last part as the drains fall. Hand charge balance gives MD ≈ 1.2 µm; a static model cannot see timing, so
   the width was trimmed on the ±5 mV transient bench and centred so the nominal trip point stays within
   ±5 mV from ss/125 °C/1.62 V to ff/−40 °C/1.98 V (the dummies' overlap charge scales with VDD, the pair's
   channel charge does not): doubletail 0.85/0.40, dynbias 0.65/0.30. The StrongARM was re-trimmed on its
   extracted layout with a cheaper compensator set (§"StrongARM after extraction" below).
3. The same dummies sit on INN, so the two inputs carry equal capacitance.

Is each compensator worth its energy in the double tail? Measured on the current sizes (nominal cell, ΔVin ±5 mV;
kick / trip point / energy at ss/125 °C/1.62 V, and energy at ff/−40 °C/1.98 V): all in 15.4 mV / +1.3 mV /
128 fJ, 188 fJ at ff. Without MDL and its inverters: 28.6 mV kick, 156 fJ at ff. Without MD, KD and its inverter:
37.7 mV, trip +22 mV, 163 fJ. Without MDC: 25.1 mV, trip +11 mV, 182 fJ. Each set alone takes the kick over
20 mV, so all stay. Without only the INN-side dummies (MD2, MDC2, MDL2; MIP2/MIN2 kept as DIP's load, since
without them the Di loads differ and the trip moves +17 mV) the ML kick is unchanged and ff energy falls by
10 fJ, but VREF then takes the pair's full kick: an array decision, not made here. With every compensator
removed the double tail (first sizes) drew 110 fJ at ff and kicked 56–61 mV.

Measured (`chimla bench kickback`): uncompensated 37–46 mV at the first try; now 9–15 mV over the short
corners (`report/schematic.md`).

### StrongARM after extraction

Measured by the lead on the first extracted StrongARM (tt/27 °C/1.8 V): 218 fJ (ff/−40 °C/1.98 V ≈ 261 fJ)
against 200, trip point −11.8 mV (schematic −0.1): the extracted cell failed energy, offset and delay. The
energy split (extracted caps kept on one net at a time, 119 fJ without any): CLK +31, X +39, DNB/DPB +27,
KD +16, OUTP/OUTN +15, CLKB +10, TAIL +5 fJ. Everything above the schematic is C·VDD² of switched wiring,
and the kick compensators' own nets (DNB/DPB, CLKB, KD) were a third of it. The trip point came from the
layout: CLK and KD crossed the XP wire only (0.78 + 0.31 fF against 0.12 + 0 fF on XN), so XP started
each evaluation kicked up and the INP side won.

What changed (StrongARM only; the other rivals keep their circuits and layouts):

1. **No late compensator.** MIP/MIN and MDL go, and with them DNB/DPB (15 fJ in the schematic, 27 fJ of
   wiring). The KD dummies take the late share: KD rises slowly enough to return charge while the drains fall.
2. **KD from one always-on long NMOS, MKR 0.42/1.0 (gate VDD, CLK → KD),** instead of CLK → CLKB → KD
   inverters: no CLKB net (its re-routed wiring alone measured +19 fJ), no crowbar in a deliberately slow
   inverter, and KD rises only to VDD − Vth, past the VREF − Vth ≈ 0.3 V at which the MD channels vanish.
   Four devices become one.
3. **MD long and narrow, 0.45/1.5.** The pair's late charge is mostly channel charge, which scales with
   VREF − Vth; a dummy's overlap charge scales with VDD. A wide MD (0.6/1.3) returned too much at 1.98 V and
   too little at 1.62 V (trip point spread 7 mV between ss and ff); the narrow one is closer to the pair.
4. **MDC at minimum length (0.42/0.15):** at 0.30 and more it overshot the ML within the clock edge, before
   the pair's channel had formed (+16 mV spike in the extracted cell).
5. **Layout** (`chimla/layout/floorplan.py`, StrongARM entry; the router options default to the old
   behaviour for the other rivals): MKR on the axis of the second band with KD on the axis column, so KD
   reaches MD1/MD2 symmetrically; a floorplan may now charge signals for crossing quiet wires
   (`quiet_cross_cost`, with a higher `beside_cost`): CLK and KD now cross neither X wire (XP/XN coupling to
   CLK+KD below 0.05 fF each, from 1.09/0.12). Total switched wiring C: CLK 5.5, X 2.2/2.4, KD 2.0,
   OUTP/OUTN 2.6/2.4, TAIL 2.0 fF; no CLKB, DNB, DPB.

The static charge balance (`chimla size`, step 4) gives MD ≈ 0.74 µm at L 1.5 and a 22 mV residual: it
cannot see that MKR stops KD near VDD − Vth nor the timing. MKR's length and MD's area were trimmed on the
extracted cell at the three CI corners, ±5 mV transient: nominal trip point +2.3 / −1.7 / −4.2 mV
(ss/125 °C/1.62 V, tt/27 °C/1.8 V, ff/−40 °C/1.98 V), kick 19.2 / 18.7 / 17.5 mV.

Measured on the extracted cell (`chimla check --topology strongarm --view extracted`, 30 mismatch runs from
seed 1, `<corner>_mm`; the check does not run the noise bench on an extracted cell):

| corner | offset √(σ²+μ²) (σ/μ) | delay | energy | kickback | area | margin |
|---|---|---|---|---|---|---|
| tt/27 °C/1.8 V | 7.93 (7.03/−3.68) mV | 1.21 ns | 138 fJ | 18.7 mV | 116.5 µm² | 111 σ |
| ss/125 °C/1.62 V | 8.17 (8.17/+0.15) mV | 1.27 ns | 120 fJ | 19.2 mV | 116.5 µm² | 64 σ |
| ff/−40 °C/1.98 V | 9.05 (6.57/−6.23) mV | 1.27 ns | 163 fJ | 17.5 mV | 116.5 µm² | 122 σ |

Every measured row passes after extraction; the margins are thin on kickback (19.2 of 20 mV, ss), offset
(9.05 of 10 mV, ff: the extracted cell's trip point sits 4–6 mV lower than the schematic's at every corner)
and area (116.5 of 120 µm²). 

The schematic of the same sizes does **not** meet the specification (measured with `check.measure`, 30 runs
from seed 1; the noise bench needed retries, see below):

| corner | noise | offset √(σ²+μ²) (σ/μ) | delay | energy | kickback | margin |
|---|---|---|---|---|---|---|
| tt/27 °C/1.8 V | 0.41 mV | 8.14 (7.11/+3.98) mV | 0.68 ns | 88 fJ | 21.3 mV | 110 σ |
| ss/125 °C/1.62 V | 0.71 mV | **12.4** (8.31/+9.15) mV | **wrong decision at +5 mV** | 78 fJ | **21.6 mV** | 68 σ |
| ff/−40 °C/1.98 V | 0.40 mV | 6.84 (6.59/+1.80) mV | 0.58 ns | 97 fJ | **20.5 mV** | 121 σ |

Without the 2–3 fF of wiring per switched node and the larger drawn diffusions, the schematic's X nodes fall
sooner, so less of the pair's charge has been returned at the decision (trip point 4–7 mV higher than
extracted) and the kick ends 2–3 mV larger. The compensators were trimmed where the cell is built (extracted);
one trim cannot centre both views with this compensator set. Open: the noise bench (`trnoise` sources) stopped
with "timestep too small" at the MR1 sense source in about half of the tt runs of this cell (the inverter-driven
KD variant too, so not MKR's); a retry passes. It did not with the previous StrongARM in 2 of 2 runs.

## Sense-amplifier area — ≤ 120 µm² — confirmed

Hand: Σ(W + 1.6)(L + 1.6) over the 19–21 transistors / 0.55 utilisation gave 154–164 µm² — over the limit.
That first model counted every device with its own contacts and spacing. The first layouts
(`report/signoff.md`) measured 71.4 / 79.6 / 91.2 µm² (strongarm / doubletail / dynbias) because rows share
diffusion and the MIM sits over the devices; the model was recalibrated on them (1.2 µm overhead, 0.70
utilisation). With the late compensators the hand figure is 88–107 µm² and the layouts measure 98.6 / 117.0 µm²
(dynbias / doubletail); the StrongARM, re-done after extraction with fewer but longer dummies, measures
116.5 µm² (hand 75: the model counts MD's 1.5 µm length as area, not the band it widens). The limit stands.

## Match versus one-mismatch margin — ≥ 3·sqrt(σos² + σn²) — confirmed

Definition: margin = min(V_ML,match(t_strobe) − VREF, VREF − V_ML,1mis(t_strobe)) on an 8-cell NOR row of 16T
cells, ML precharged to VDD, search lines rising 2 ns before the strobe; the row holds margin /
sqrt(σos² + σn²) ≥ 3, and both cases must also be decided correctly by the SA itself.

Hand: one mismatching compare stack (two minimum NMOS in series, ~308 µA at full gate drive) discharges
50 fF by 12 V in 2 ns, i.e. to ground; the match ML loses ~8 × 1 nA × 2 ns / 50 fF ≈ 0.3 mV. Margin =
min(1.0, 0.8) V = 800 mV ≈ 90–130 σ for σ ≈ 6–9 mV. Confirmed. The slow corner (ss, 125 °C, 1.62 V) is the one to
watch: at 1 ns of search the one-mismatch ML was still at 0.79 V (measured), hence the 2 ns search time.

## Verdicts

| row | brief | in force | hand (strongarm / doubletail / dynbias) | verdict |
|---|---|---|---|---|
| input-referred noise | ≤ 1 mV rms | ≤ 1 mV rms | 0.37 / 0.37 / 0.35 mV | confirmed |
| offset sigma | ≤ 10 mV | ≤ 10 mV | 8.7 / 6.8 / 6.1 mV | confirmed |
| CLK-Q delay at 5 mV | ≤ 1.5 ns | ≤ 1.5 ns | 0.15 / 0.20 / 0.17 ns | confirmed |
| energy per decision | ≤ 200 fJ | ≤ 200 fJ | 121 / 109 / 99 fJ | confirmed |
| kickback on 50 fF ML | ≤ 20 mV | ≤ 20 mV | 66 mV raw; static residual 22 / 20 / 29 mV after compensation (strongarm trimmed on its extracted cell: 19 mV measured) | confirmed; resolved by circuit |
| SA area | ≤ 120 µm² | ≤ 120 µm² | 75 / 105 / 88 µm² | confirmed |
| margin | ≥ 3 σ | ≥ 3 σ | 92 / 117 / 131 σ | confirmed |

The hand model is an estimate; the figures that count are measured (`report/schematic.md`). Where they
disagree it is said there. The double tail first measured 12.7 mV offset and 1.14 mV noise at ss/125 °C/1.62 V
(the hand model gave 7.4 and 0.38): the latch PMOS pair behind a weak MT2 (see offset above). Resized, it measures
8.51 mV (30 runs, seed 1; 7.60 mV over 100 runs, seed 1) and 0.69 mV at ss/125 °C/1.62 V, at a cost of 14 fJ at
ff/−40 °C/1.98 V (188 against 174 fJ); the limits stay.
