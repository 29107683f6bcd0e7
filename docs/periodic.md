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
