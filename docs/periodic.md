# Periodic operation: the first strobe after idle and the steady 100 MHz strobe (issue 13)

## The benches

Until issue 13 every transient bench simulated one cycle from the DC operating point (CLK low, i.e. the cell
idle in reset). That cycle never repeats in an array searched at 100 MHz: 5 ns of reset did not bring the
pre-amp tail back to where the DC operating point puts it. Every bench now strobes the cell periodically:

- CLK rises at 3 ns + k·10 ns (50 % duty). The ML precharge switch closes in every reset, once the CLK fall is
  through, and opens 100 ps before each CLK rise, so the ML floats on its 50 fF through every evaluation as in
  the array (`templates/bench_base.cir.j2`). The margin bench drives the search lines every cycle too.
- Two strobes are measured in each run: **first** (strobe 0, from the DC operating point: the first search
  after the array sat idle) and **steady** (the last strobe). Warm-up strobes at the same ΔVin run until the
  pre-strobe voltage of every internal net of the cell (tail, X or Di, latch sources, KD, VCAP, CLKB; the ML)
  repeats from one strobe to the next within 2 mV: 3 strobes, then 5, then 9 (counted, not timed); a run that
  has not settled after 9 keeps its steady figures out, which fails the row. 2 mV because the trip point moves
  ~0.02 mV per mV of pre-strobe tail (StrongARM, tt: tail 0.588 V before the first strobe and 0.285 V in steady
  state, nominal trip −1.7 against −7.9 mV), so 2 mV on a node is ~0.04 mV, under the offset bench's 0.2 mV step;
  a floating node recharged by leakage alone (the double tail's SPP with a one-mismatch ML at ~0 V: 1.3 mV a
  strobe for 9 strobes) would never pass 1 mV and moves no decision.
- A row's figure is the worse of first and steady (`harness.worse`: a strobe without a decision or a run that
  never settled makes it inf). Both are in the record (`notes.modes`, `notes.periodic`) and printed side by side
  by `chimla check`, `report/compare.md` and the datasheets.
- Offset MC: the first-strobe trip by bisection, one transient a step from the DC operating point (as before);
  the steady trip by a successive approximation inside one transient per sample: the control script stops the
  run at each strobe's decision instant (`stop when time > t`, deleted once met), reads OUTP−OUTN, halves the
  interval and alters the ML precharge source, which the switch copies onto the ML in the next reset; the steady
  bisection warms up as many strobes as the sweep needed to settle the same cell. The strobe before does not move
  the trip (< 0.03 mV for ±20 mV, measured in the noise bench), so each step sees the steady regime.
  `tests/test_periodic.py` holds it against the sweep harness deciding 0.5 mV either side of the trip it found.
- Noise is measured in its own periodic regime (3 ns period, the short form CI runs; 36 strobes a ΔVin point,
  interleaved). Its pre-strobe state is now recorded and compared with the spec cycle's first and steady strobes
  (noise-gap in the tables): σ stands for both conditions when the cell starts every strobe from the same state.

## What the old circuits did in periodic operation (schematic, 30-run MC seed 1, before the resets)

Measured 2026-12-17 with the benches above, before the circuits were changed (first / steady):

| rival, corner | offset mV | CLK-Q ns | energy fJ | kick mV | TAIL before strobe V |
|---|---|---|---|---|---|
| StrongARM tt | 7.11 / **10.1** | 0.611 / **no decision at −5 mV** | 88.2 / 88.1 | 14.1 / 13.5 | 0.588 / 0.285 |
| StrongARM ff | 6.84 / 9.19 | 0.586 / **no decision** | 98.9 / 99.6 | 16.1 / 17.0 | 0.488 / 0.247 |
| double tail tt | 6.35 / 8.21 | 0.591 / **no decision** | 97.0 / 98.8 | 8.0 / 8.2 | 0.594 / 0.289 |
| dynamic bias tt | 5.84 / 8.43 | 1.11 / **no decision** | 91.6 / 98.2 | 14.7 / 14.1 | 0.594 / 0.290 |
| dynamic bias ff | 7.22 / **10.6** | 1.20 / never settled (9.2 mV after 9 strobes) | 103 / — | 17.1 / — | 0.489 / 0.251 |

The ML-floating nominal trip point moves from about −2 mV on the first strobe to −6 … −9 mV in steady state in
every rival: the pre-amp tail, floating in reset, recharges through the input pair in weak inversion only to
~0.29 V in 5 ns against ~0.59 V from the DC operating point, so at the next strobe the pair starts nearer
strong inversion and takes its channel charge from the ML sooner than the kick compensator returns it. A −5 mV
input (a one-mismatch ML just under VREF) is then decided as a match. The sweep's own deck and the test's
independent deck (`tests/test_decide.py`: gear integration, finer step, binary raw file) agree on this to 1 ps.

## The circuits made history-free (issue 13), and what they measure now

Each rival now starts every strobe from the same state: the pre-amp tail is reset to VDD in every reset by a
minimum PMOS on CLK (MRT; the pair is then off and there is no static path, since Di or X sit at VDD), and every
node the kick compensator's timing depends on has a defined reset. The designs, the candidates that were measured
and rejected, and the re-trims are in one note per rival:

| rival | resets added | compensator re-trim | note |
|---|---|---|---|
| StrongARM | MRT (TAIL→VDD); MKS holds KD at VSS until TAIL has fallen, and resets KD | MDC back on CLK, MD 0.52/1.8, MKR 0.42/0.5; pair 2.25/0.4, M3 1.35 | `docs/strongarm_periodic.md` |
| double tail | MRT; MSR1/2 (SPP/SPN→VSS, gate TAIL: the late compensator MDP sits on them); MKS as two mirrored halves | MD 2.3/0.5, MKR 0.42/0.25, M3 1.0/0.15, M6/MDP 0.7 | `docs/doubletail_periodic.md` |
| dynamic bias | MRT; TAIL's reset charge sent to VSS through M3A+M3B while CLKB falls (MCKN 0.42/0.6), not onto Ctail; SPP/SPN equalized in reset (MEQ1/2 on CLKB) | MDC dropped, MD 2.47/0.3, MKR 0.42/0.35 | `docs/dynbias_periodic.md` |

Resets from VREF or the ML were ruled out: VREF is the array's shared reference (its charge would escape the
energy row and the kick would land on every SA of the array). Resets to a level the pair sets itself (a diode
clamp, an NMOS from VDD on CLKB) stall in weak inversion again (StrongARM clamp 0.419/0.282 V; dynamic bias NMOS
1.35/1.09 V before the first / steady strobe).

Measured with `chimla check` and, for the nominal trip points, `tests/test_periodic.py` as CI printed them (CI's settings: 30-run MC on the schematic, 10 after extraction, seed 1; kit
mismatch `<corner>_mm`; nominal figures at ±5 mV, floating 50 fF ML, 2 fF loads). Every figure is the worse of
the first strobe after idle and the steady state; the two agree within the MC and bisection resolution in every
row of every rival (first/steady columns of `report/compare.md`), and the pre-strobe state repeats within
the 2 mV rule after 3 strobes (5 for the extracted dynamic bias; the largest step left, 1.43 mV, is the
schematic dynamic bias's at tt). Worst of tt/27/1.8, ss/125/1.62, ff/−40/1.98:

| worst corner | limit | StrongARM sch / ext | double tail sch / ext | dynamic bias sch / ext |
|---|---|---|---|---|
| noise, mV rms | 1 | 0.77 / 0.57 | 0.74 / 0.73 | 0.54 / **inf (tt, ff)** |
| offset, mV | 10 | 6.41 / 5.95 | 7.96 / 5.80 | 5.37 / 9.50 |
| CLK-Q at 5 mV, ns | 1.5 | 0.71 / 1.22 | 0.75 / 1.46 | 1.48 / **none at tt and ff, wrong at ss** |
| energy, fJ | 200 | 119 / 199 | 154 / **289 (ff)** | 134 / **201.6 (tt)** |
| kickback, mV | 20 | 15.8 / 19.0 | 13.5 / 18.6 | 17.2 / **21.1 (ff)** |
| margin, σ | ≥ 3 | 87.6 / 90.2 | 69.4 / 85.5 | 124 / **0 (tt, ff)** |
| area, µm² | 120 | 116.9 | 112.5 | 114.9 |
| noise over VCM 0.7–1 V at tt, worst, mV rms | 1 | 0.80 / 0.73 (1.0 V) | 0.99 / 0.66 (1.0 V) | **no decision at 0.7 V** / **same** |
| nominal trip, schematic tt/ss/ff, mV (first = steady) | ±5 | −1.66 / +0.68 / +0.49 | −0.49 / +1.07 / −0.49 | +0.29 / +2.05 / −0.88 |
| nominal trip, extracted tt, mV (first / steady) | ±5 | −1.27 / −1.27 | −0.88 / −0.88 | +4.00 / +4.20 |

The history-free reset costs energy: TAIL swings VDD in every cycle (Ctail·VDD², 16–21 fJ of device C by hand in
`chimla size`, plus 5–8 fF of extracted wiring), and the compensators grew to return the TAIL edge's overlap
charge. The StrongARM absorbed it (extracted ff 199.4 fJ, 0.3 % inside the limit, after a floorplan that keeps
TAIL away from KD and CLK); the double tail did not (three rounds: 251/213/295, 217/185/255 without the SPP/SPN
reset, which then never settled in the margin bench's one-mismatch row, and 246/209/289 fJ with it); the dynamic
bias's extracted pre-amp was already too slow (issue 18) and is now also over in energy, kick and margin at ff.
What is not met is in `spec/unmet.yaml` with these figures (`chimla unmet`).

The dynamic bias's extracted figures move with its floorplan far more than the other rivals' (same netlist, tt
trip after extraction: −16.5 … +7.3 mV over the placements tried, `chimla/layout/floorplan.py`). The committed
floorplan is the one that keeps DIN/DIP wiring within 25 % of each other (2.61/2.92 fF; `tests/test_layout.py`)
with the first and steady trip inside ±5 mV at tt (+4.0/+4.2 mV); in it the extracted pre-amp no longer decides
−5 mV at tt within the cycle. That redesign is issue 18's.
