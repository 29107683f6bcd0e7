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
| doubletail | 6.52 | 8.0 | 0.349 | 0.153 | 0.38 |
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
    limit — so the double tail's M10/M11 are 0.6/0.3 (24.3 mV → 4.7 mV): total **7.4 mV**. (Measured at
    ss/125 °C/1.62 V it is 12.7 mV: the hand model misses the shared latch NMOS, see the verdicts.)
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
| doubletail | 152 | 5.2 | 0.19 |
| dynbias | 156 | 30.5 | 0.17 |

The square law is optimistic (measured 0.6–0.9 ns at tt); the limit leaves room for the slow corner (ss, 125 °C, 1.62 V) and for the dynamic bias's weak-
inversion tail, which the square law does not see. Confirmed.

## Energy per decision — ≤ 200 fJ — confirmed

- Double tail: both Di nodes discharge fully: 2·Cp·VDD² = 2 × 6.52 × 1.8² = 42.3 fJ.
- Dynamic bias: 2·Cp·VDD² − VDD·Cp·(VD1 + VD2) = 43.4 − 1.8 × 6.70 × 0.5 = 37.4 fJ, with VD1 = VD2 = 0.25 V
  the end voltages Ctail is sized for (below).
- StrongARM: the two X nodes 2·Cp·VDD² = 33.7 fJ, plus the output that falls.
- Common: latch outputs and SP (Cout + 1 fF)·VDD² = 22.4 fJ, the clocked gates 18–24 fJ, and the kickback
  compensators' drive 21–31 fJ.

Totals 99 (dynbias) – 114 (doubletail) fJ, about half the limit. The lead paper's 2.8× advantage of the dynamic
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
   channel charge does not): strongarm 0.90/0.40, doubletail 0.92/0.40, dynbias 0.65/0.30.
3. The same dummies sit on INN, so the two inputs carry equal capacitance.

Measured (`chimla bench kickback`): uncompensated 37–46 mV at the first try; now 9–15 mV over the short
corners (`report/schematic.md`).

## Sense-amplifier area — ≤ 120 µm² — confirmed

Hand: Σ(W + 1.6)(L + 1.6) over the 19–21 transistors / 0.55 utilisation gave 154–164 µm² — over the limit.
That first model counted every device with its own contacts and spacing. The first layouts
(`report/signoff.md`) measured 71.4 / 79.6 / 91.2 µm² (strongarm / doubletail / dynbias) because rows share
diffusion and the MIM sits over the devices; the model was recalibrated on them (1.2 µm overhead, 0.70
utilisation). With the late compensators the hand figure is 88–107 µm² and the layouts measure 98.6 / 109.7 /
117.0 µm² (dynbias / strongarm / doubletail). The limit stands.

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
| input-referred noise | ≤ 1 mV rms | ≤ 1 mV rms | 0.37 / 0.38 / 0.35 mV | confirmed |
| offset sigma | ≤ 10 mV | ≤ 10 mV | 8.7 / 7.4 / 6.1 mV | confirmed |
| CLK-Q delay at 5 mV | ≤ 1.5 ns | ≤ 1.5 ns | 0.15 / 0.19 / 0.17 ns | confirmed |
| energy per decision | ≤ 200 fJ | ≤ 200 fJ | 111 / 114 / 99 fJ | confirmed |
| kickback on 50 fF ML | ≤ 20 mV | ≤ 20 mV | 66 mV raw; static residual 19 / 18 / 29 mV after compensation | confirmed; resolved by circuit |
| SA area | ≤ 120 µm² | ≤ 120 µm² | 102 / 107 / 88 µm² | confirmed |
| margin | ≥ 3 σ | ≥ 3 σ | 92 / 108 / 130 σ | confirmed |

The hand model is an estimate; the figures that count are measured (`report/schematic.md`). Where they
disagree it is said there: the double tail measures 12.7 mV offset and 1.17 mV noise at ss/125 °C/1.62 V
(the hand model gives 7.4 and 0.38), so the double tail as sized does not meet the specification; the limits
stay.
