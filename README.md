# Chimla — Comparator Head-to-head In Match-Line Arrays

```
make size
make test
```

`make size` builds the virtual environment and runs the main job on the default spec (`spec/mlsa.yaml`):
the hand analysis and device sizes of all three rivals. `make test` runs the test suite (it measures with
ngspice and the SKY130 models; it needs `ngspice` on PATH and `PDK_ROOT` pointing at a folder holding `sky130A`,
default `/opt/pdk`).

Which latch is the smallest match-line sense amplifier (MLSA) for a SKY130 1.8 V ternary CAM that still meets
one fixed specification? Three rivals, all on `sky130_fd_pr__nfet_01v8` / `pfet_01v8` with the same latch stage:

| rival | pre-amp | netlist |
|---|---|---|
| `strongarm` | StrongARM: input pair stacked under the latch | `chimla/templates/strongarm.spice.j2` |
| `doubletail` | double tail: pre-amp hard-switched by CLK (lead paper Fig. 1) | `chimla/templates/doubletail.spice.j2` |
| `dynbias` | dynamic bias: the pre-amp tail charges a MIM Ctail until the pair quenches (Fig. 2) | `chimla/templates/dynbias.spice.j2` |

All three share `latch.spice.j2` (the latch stage: the same cross-coupled pair; the two double tails draw it with
one PMOS source per side) and `input_pair.spice.j2` (the input pair with its kickback compensator MD, whose KD node
is CLK through an always-on long NMOS, see `docs/milestone1.md` §kickback). In both double tails each latch PMOS
source is fed by its own Di-gated PMOS, with no clocked latch tail. The double tail's outputs are held low and
reset by Di-gated NMOS (M10/M11) and PMOS dummies on the latch sources are its late kick compensator
(`docs/doubletail_extracted.md`: the weak clocked tail this replaced drew most of the extracted energy). The
dynamic bias resets its outputs on CLKB (`docs/dynbias_extracted.md`), so nothing holds against the latch while
its Di stop part-way. In all three the pre-amp tail is reset to VDD in every cycle by a minimum PMOS on CLK (MRT),
and the nodes the kick compensator's timing depends on have a defined reset (the StrongARM's and the double tail's
KD held at VSS by MKS until TAIL falls, the double tail's SPP/SPN to VSS by MSR, the dynamic bias's SPP/SPN
equalized on CLKB), so every strobe starts from the same state (issue 13, `docs/periodic.md`).
Pins: `CLK INP(ML) INN(VREF) OUTP OUTN VDD VSS`. No ideal element is in a cell: Ctail is
`sky130_fd_pr__cap_mim_m3_1`. Ideal sources, the ML precharge switch and the 50 fF ML live in the benches only.

## The answer today (`report/compare.md`, measured 2026-12-17, periodic operation)

**The StrongARM (116.9 µm²) is the only rival that meets every row after extraction in periodic operation**, at
tt/27 °C/1.8 V, ss/125 °C/1.62 V and ff/−40 °C/1.98 V: every bench strobes the cell at the spec's 100 MHz with the
ML precharged and floated in every cycle, and every figure is the worse of the first strobe after idle and the
steady state (issue 13, `docs/periodic.md`). Kit mismatch, seed 1, 30-run MC on the schematic and 10 after
extraction (CI's settings); noise from the device-noise method on the PEX devices. On the schematic the double
tail (112.5 µm²) would win by 4.4 µm² over the StrongARM (the dynamic bias, 114.9 µm², gives no decision in the noise
bench's window at VCM 0.7 V even there); after extraction the double tail fails the energy row at every corner, and
the dynamic bias fails five rows:

| extracted, worst of the three corners | limit (brief) | StrongARM | double tail | dynamic bias |
|---|---|---|---|---|
| noise, mV rms | 1 (1) | 0.57 | 0.73 | **no decision in the window at tt and ff** |
| offset, mV (rms of trip points) | 10 (10) | 5.95 | 5.80 | 9.50 (ss) |
| CLK-Q at 5 mV, ns | 1.5 (1.5) | 1.22 | 1.46 (ss) | **no decision at −5 mV at tt, +5 mV decided wrong at ss, none at ff** |
| energy, fJ | 200 (200) | 199.4 (ff) | **289 (ff)** | **201.6 (tt)** |
| kickback, mV | 20 (20) | 19.0 | 18.6 | **21.1 (ff)** |
| area, µm² | 120 (120) | 116.9 | 112.5 | 114.9 |
| margin, σ | ≥ 3 (3) | 90.2 | 85.5 | **0 (tt, ff)** |

First strobe and steady state agree in every row of every rival (both columns in `report/compare.md` and the
datasheets). They did not before: the pre-amp tail floated in reset and the pair recharged it in weak inversion
(0.59 V before the first strobe, 0.28 V before every later one), so the steady trip point sat at −6 … −11 mV and a
−5 mV input was decided as a match in every rival. Each tail is now reset to VDD in every cycle (a minimum PMOS on
CLK), with a defined reset of every node the kick compensator's timing depends on and the compensators re-trimmed
(`docs/strongarm_periodic.md`, `docs/doubletail_periodic.md`, `docs/dynbias_periodic.md`). The price is
energy: TAIL swings VDD every cycle and the compensators return the larger TAIL-edge charge. The StrongARM's
extracted ff energy is 199.4 fJ, 0.3 % inside the limit: a re-route that adds ~0.15 fF on a switched net would
take it over, so any change to its layout must re-run `make signoff`. The double tail stayed over after three
rounds (the SPP/SPN reset that makes it settle costs 24–35 fJ extracted; without it the margin bench's
one-mismatch row never settles); the dynamic bias's extracted pre-amp is too slow (issue 18). The 8x8 TCAM is
driven by the StrongARM (`report/tcam.md`).

## What is not met (`chimla unmet`, issue 12)

`chimla unmet` (`make unmet`; `.ci/run` prints it at the end of every run, pass or fail) prints one line per item
not met and nothing else; the list is empty only when every figure is met and every item of the brief is built:
- every (rival, view, condition, row) CI holds whose figure is beyond its limit, non-finite (no decision) or not
  measured (absent or stale in the result store): all three rivals, the schematic and the extracted layout, at
  tt/27 °C/1.8 V, ss/125 °C/1.62 V and ff/−40 °C/1.98 V, the noise row's VCM condition at tt on the schematic,
  and the area of each drawn cell; each with its figure, the limit in force, the brief's figure and the distance;
  and, as "not held by CI", what the brief asks for that CI's plan (`ci:` in `spec/mlsa.yaml`) leaves to
  `chimla compare` (today the VCM condition on the extracted layouts);
- the ledger `spec/unmet.yaml`: the figures known not to be met, each with its best figure and the issue working
  on it. `tests/test_ledger.py` holds it to the measurements both ways (a failing figure not listed fails CI; a
  listed figure that now passes fails CI until it is removed). An entry may say `out_of_reach` only with an
  analysis in `docs/` and three recorded attempts (the loader refuses fewer); it stays printed;
- `spec/brief_items.yaml`: every row, bench, planted fault, array and report item of the brief, named with the
  tests that prove it (a test checks that each bullet of the brief's lists has an item and that each named test
  exists); an item not built, or whose tests did not all pass in the last `make test` (`build/junit.xml`), is
  printed.

Today (`.ci/run` in a fresh clone: `make test`, then `chimla unmet`; seed 1, 30-run MC on the schematic, 10-run
after extraction; every figure the worse of the first strobe after idle and the steady state):

```
figure  dynbias    schematic tt_27C_1.8V VCM 0.70 V      noise    inf: no valid figure (no decision, or none in the window), limit ≤ 1 mV rms (brief 1); issue 18
figure  strongarm  extracted tt VCM 0.7-1 V              noise    not measured: not held by CI (ci.vcm_views in spec/mlsa.yaml); chimla compare measures it
figure  doubletail extracted tt_27C_1.8V                 energy   245.9 fJ, limit ≤ 200 fJ (brief 200), beyond by 45.9; issue 17
figure  doubletail extracted ss_125C_1.62V               energy   208.9 fJ, limit ≤ 200 fJ (brief 200), beyond by 8.91; issue 17
figure  doubletail extracted ff_-40C_1.98V               energy   289.2 fJ, limit ≤ 200 fJ (brief 200), beyond by 89.23; issue 17
figure  doubletail extracted tt VCM 0.7-1 V              noise    not measured: not held by CI (ci.vcm_views in spec/mlsa.yaml); chimla compare measures it
figure  dynbias    extracted tt_27C_1.8V                 noise    inf: no valid figure (no decision, or none in the window), limit ≤ 1 mV rms (brief 1); issue 18
figure  dynbias    extracted tt_27C_1.8V                 delay    inf: no valid figure (no decision, or none in the window), limit ≤ 1.5 ns (brief 1.5); issue 18
figure  dynbias    extracted tt_27C_1.8V                 energy   201.6 fJ, limit ≤ 200 fJ (brief 200), beyond by 1.608; issue 18
figure  dynbias    extracted tt_27C_1.8V                 margin   0 sigma, limit ≥ 3 sigma (brief 3), beyond by 3; issue 18
figure  dynbias    extracted ss_125C_1.62V               delay    inf: no valid figure (no decision, or none in the window), limit ≤ 1.5 ns (brief 1.5); issue 18
figure  dynbias    extracted ff_-40C_1.98V               noise    inf: no valid figure (no decision, or none in the window), limit ≤ 1 mV rms (brief 1); issue 18
figure  dynbias    extracted ff_-40C_1.98V               delay    inf: no valid figure (no decision, or none in the window), limit ≤ 1.5 ns (brief 1.5); issue 18
figure  dynbias    extracted ff_-40C_1.98V               kickback 21.06 mV, limit ≤ 20 mV (brief 20), beyond by 1.056; issue 18
figure  dynbias    extracted ff_-40C_1.98V               margin   0 sigma, limit ≥ 3 sigma (brief 3), beyond by 3; issue 18
figure  dynbias    extracted tt VCM 0.7-1 V              noise    not measured: not held by CI (ci.vcm_views in spec/mlsa.yaml); chimla compare measures it
brief   tcam-write-and-read              not built; issue 19 (a read of every written word (bit-line precharge, word line, bit-line sense) in the pattern test)
brief   phase2-selective-precharge       not built (selective precharge of the match lines)
brief   phase2-16x16                     not built (a 16x16 array)
brief   phase2-ml-length-sweep           not built (a sweep of ML length against area)
```

In periodic operation the StrongARM meets every row CI holds in both views. The double tail's extracted energy is
over at all three corners (issue 17). The dynamic bias fails after extraction at every corner (issue 18) and, on
the schematic, gives no decision inside the noise bench's window at VCM 0.7 V. The extracted VCM condition is
measured by `chimla compare` (`report/compare.md`: StrongARM 0.36 / 0.45 / 0.73 mV, double tail 0.32 / 0.52 /
0.66 mV at 0.7 / 0.8 / 1.0 V; the dynamic bias no decision at 0.7 V) but not held by CI (`ci.vcm_views` in
`spec/mlsa.yaml`), so `chimla unmet` lists it as not held. No release is cut while the list holds a row.
`--strict` makes `chimla unmet` exit 1 when the list is not empty.

Every gate has a case one float step past its limit that must fail and one at or inside it that must pass, for
each row and sense (`tests/test_gates.py` through `Row.met`, `check.table`, `compare.build`/`verdict`,
`mc.table`, the datasheet and the TCAM report; `tests/test_ledger.py` for the list itself; NaN, both infinities and
a missing figure are never a pass), and on the layout side (`tests/test_layout.py`): a KLayout report with one
item, one Magic DRC count, the area one step over 120 µm², one property error (one grid step of W at netgen's
1 % tolerance), a renamed, dropped or swapped pin, one extra device, and the poly spacing one grid step under the
kit's `poly.2` (and clean at exactly it).

## Periodic operation (issue 13)

Every transient bench (decide, delay/energy sweep, kickback, offset MC, noise, margin, VCM) strobes the cell at the
spec's 100 MHz (CLK rises at 3 ns + k·10 ns, 50 % duty), with the ML precharged in every reset and floated 100 ps
before each CLK rise, as in the array (`chimla/benches/harness.py`, `templates/bench_base.cir.j2`). Two strobes
are measured in each run: the first after idle (from the DC operating point) and the steady state, reached by
warm-up strobes at the same input until the pre-strobe voltage of every internal net of the cell (TAIL, X or Di,
KD, latch sources, VCAP, CLKB) and of the ML repeats within 2 mV between the last two strobes: 3 strobes, then 5,
then 9, counted, never timed; a run that has not settled after 9 keeps its steady figure out, which fails the
row. A row's figure is the worse of the two (`harness.worse`); both are in every record and printed side by side
by `chimla check`, `report/compare.md` and the datasheets. The offset MC finds the steady trip of each sample by a
successive approximation inside one transient (the control script stops at each strobe's decision, reads the
outputs, and alters the ML precharge for the next cycle). `tests/test_periodic.py` holds: the steady state
reached in every rival, view and corner of CI's records; the first and steady nominal trip points of each rival
inside the delay row's ±5 mV (three corners on the schematic, tt after extraction); the steady bisection against
the sweep harness deciding 0.5 mV either side; and the settle, no-decision and worse-of gates at their edges.
`tests/test_decide.py` reads the first and the steady strobe a second way (its own deck, spicelib). Why and what
the circuits measured before and after: `docs/periodic.md`.

## Commands

```
chimla size --topology {strongarm,doubletail,dynbias,all} --spec spec/mlsa.yaml   # hand analysis, writes sizes/<t>.yaml
chimla bench {decide,noise,offset,delay,energy,kickback,vcm,margin} --topology T --corner C [--temp T] [--vdd V]
        [--view schematic|extracted]   # extracted: the PEX netlist of the current layout, every bench incl. noise
        # C: tt ss ff sf fs ... one corner; 'all' = 5 processes x (-40, 27, 125 °C) x (1.62, 1.8, 1.98 V),
        # run in parallel with progress, worst case marked; 'short' = CI's tt, ss/125/1.62, ff/-40/1.98
chimla bench offset --topology all --runs 200 --seed 1                            # one-view mismatch MC
chimla mc [--runs 200] [--seed 1] [--corner tt]     # make mc RUNS=200 SEED=1: schematic AND extracted, offset + margin
chimla check [--view schematic|extracted] [--report report/schematic.md] [--vcm] # every row, every rival, PASS/FAIL
chimla unmet [--junit build/junit.xml] [--strict]   # make unmet: the one list of what is not met (see below)
chimla compare --out report/ [--corner short|all] [--runs 30] [--pex-runs 10] [--cached-only]   # make compare
chimla layout --topology T [--signoff [--runs 30] [--no-figures]]              # make signoff
chimla tcam --rows 8 --cols 8 --sa strongarm --pattern tests/cases/walk1.txt [--layout]
        [--corner C --temp T --vdd V | --corner short]   # 'short' = tt, ss/125/1.62, ff/-40/1.98 one after another
        [--vref V]                                        # bench pin instead of the on-array VREF (schematic only)
```

The offset row holds the rms of the Monte Carlo
trip points about VREF, sqrt(σ² + μ²), so a systematic offset counts; the kickback row the peak ML excursion
at ΔVin = ±5 mV while the ML floats. `report/schematic.md` holds the measured table.
Bad input (unknown topology or corner, temperature outside −40..125 °C, malformed or incomplete spec, no
`PDK_ROOT`/`sky130A`) gives one line on stderr and exit code 2; nothing is written.

## The head-to-head (`chimla compare`, issue 6)

`chimla compare --out report/` is the one command that regenerates the committed report: `report/compare.md`
(verdict, every row from the schematic and from the extracted layout at tt and at the worst corner, with the
brief's figure and the limit in force from `spec/mlsa.yaml`, PASS/FAIL, area; the lead paper's 65 nm figures
beside SKY130's), `report/compare.json` (the same, machine-readable), the plots `cdf.png` (decision counts vs
ΔVin with the Gaussian CDF fit), `energy.png`, `delay.png` (log ΔVin axis, fitted ps/decade), `vcm.png` (noise vs
VCM), `offset_hist.png` (MC trip points, schematic and extracted) and `report/datasheet_<rival>.md` (pins, sizes
from `sizes/<t>.yaml`, conditions, figures per corner, area, DRC/LVS status). The verdict is the smallest rival
meeting every row at every measured corner after extraction; otherwise each failing or unmeasured row with its
distance to the limit. Exit 0 when there is a winner after extraction, 1 when there is none, 2 on bad input
(`--out` not writable: one line, nothing written; all files are made in a scratch folder and moved in at the end).
Every gate asks the spec row one question, `Row.met` in `chimla/spec.py`: `chimla check` (exit 1 when a row fails
or is not measured, so `--no-layout` leaves area n/m), `chimla compare` and its datasheets, `chimla mc`, the
hand verdicts of `chimla size` and the `chimla tcam` report. A figure at its limit holds (≤ / ≥), one float step
past it fails, and NaN, either infinity or a figure missing at any corner is never a pass; a measured failure stays
FAIL even when another corner is missing. `tests/test_gates.py` holds each row at that edge through each gate.

Corners: CI's short set (tt, ss/125 °C/1.62 V, ff/−40 °C/1.98 V) by default, `--corner all` for the 45. Results are
kept in `build/results/<view>/<rival>/` with their provenance (hash of the cell netlist text — the schematic from
the sizes, or the PEX netlist of the current layout — of the spec file, of the bench code and templates, and the
bench parameters; ngspice version and date). A record whose hash no longer matches is stale: it is re-measured,
or with `--cached-only` reported as missing (and the rows it feeds count as not met); it is never reused.
`make mc RUNS=N SEED=S` (`chimla mc`) runs the mismatch MC of all three rivals, schematic and extracted, in
ngspice processes of 50 runs each (2 at a time with `CHIMLA_JOBS=2`), with a progress bar on stderr, and the
offset+noise margin; compare uses its records for the offset and margin rows and the histograms when they hold
more runs than the check's 30.

The extracted view measures its own noise: the noise bench attaches its device sources to the PEX devices too
(they are told apart by their nets, not their names). The VCM condition is measured at tt on the schematic and on the extracted layout: VREF
at both ends of `vcm_range_v` and the nominal VREF (0.7, 0.8, 1.0 V; the centre 0.85 V was dropped when the extracted
view joined: it never set a rival's worst figure and cost a third of the bench; the VREF point is the check's
own tt noise record, not a second run), in CI (`tests/test_vcm.py`), in `chimla compare` and with
`chimla check --vcm`. Each device's current sense is low-passed (10 ps) before its noise density is taken from
it: unfiltered, the sense (which also carries the drain's displacement current) closed a loop with no state in it
and ngspice stopped on "Timestep too small" (every attempt on the StrongARM at VCM 0.85 V; 2 of 3 runs of one
StrongARM deck at tt/VREF), see `chimla/templates/noise_sources.spice.j2`. The short noise form strobes every 3 ns (a 1.4 ns decision
window) to keep CI short; where a cell is slower than that (VCM 0.7 V, where the NMOS pair sits near threshold:
noiseless CLK-Q 1.4–3.2 ns at tt), the point is measured again at the shortest period whose window holds 1.25×
the noiseless CLK-Q at ±0.1 mV, never longer than the spec's 10 ns; the record says so. When the check's own
CLK-Q at 5 mV is already 1.5× beyond the short window (the extracted dynamic bias: 2.4–3.5 ns, all 252 strobes
unresolved in the short form at every corner), the short run is not made and the point goes straight to the
longer period (5 CPU-min a CI run). A cell that gives no
noiseless decision at ±0.1 mV inside the spec's own cycle is not re-run: it is reported unresolved (σ = inf, a
FAIL; the planted Ctail/3 fault lands here). A σ the ±1.54 mV sweep cannot hold (beyond ±1.5 σ, i.e. above ~1 mV,
where the row fails anyway) is measured once more with the sweep scaled to it, so a failing figure is measured,
not extrapolated from the middle of the CDF. The CDF is fitted to the decision counts by binomial likelihood
(least squares on the fractions read σ ~8 % low on synthetic counts of the short form, with a long low tail that
failed the NT/2 check in CI once: 0.600 against 0.268 mV); a σ within two of its standard errors of the limit
is measured again with three times the strobes and the counts pooled, so a verdict near the limit does not rest
on one short run (the short form's error is ~11 % of σ at 36 strobes a point).

Measured on this machine (8 cores, other engineers' jobs beside):
- `chimla compare --out report/` from an empty result store: 18.8 min wall at `CHIMLA_JOBS=3` beside a cold CI run
  (51 min at `CHIMLA_JOBS=2` under heavier load in an earlier session). With every record fresh it takes ~2 s
  (tables, plots, datasheets only); after a change of sizes only the stale records re-run; a layout rebuild keeps
  the extracted records (the PEX text is deterministic: C cards sorted).
- `make mc RUNS=200` (three rivals, schematic and extracted, 24 ngspice processes of 50 runs): 3.0 min wall at
  `CHIMLA_JOBS=6`, 280 s at `CHIMLA_JOBS=4` beside a compare run (12.4 min at load ~6 and `CHIMLA_JOBS=2` before
  ngspice ran one thread per process).
- `scripts/bench_perf.py` (`make perf`, output in `report/perf.md`; `CHIMLA_JOBS=2`), dynbias: 45-corner transient
  sweep 176 s wall in 90 ngspice processes (a sweep and a VREF-kick deck per corner) against 102 s of summed
  ngspice analysis time: at 2 at once, 51 s would be pure analysis, so model load and setup (~3.8 s a process
  against ~1.1 s of analysis) are now most of it, and a process per corner is the floor (a process corner is a
  model section: changing it reloads the models); 200-run MC 46 s wall in 4 processes against 76 s of analysis
  (ratio 0.60 against the ideal 0.5: the load is paid once per 50 runs). Before ngspice ran one thread per process
  the same sweep took 707 s wall against 685 s of analysis (its two OpenMP threads spun at every barrier).

## CI (`.ci/run` → `make test`, then `chimla unmet`)

`.ci/run` installs ngspice, magic, netgen-lvs, klayout (and python3-venv) when missing, builds the venv, runs
`make test` (pytest with `-rA`, so every test's printed tables are in the log, and a JUnit report in
`build/junit.xml`) with `CHIMLA_JOBS` = the cores it may use, and ends by printing `chimla unmet` whatever the
tests gave; its exit code is the tests'. What it holds:
- every rival, the schematic AND the extracted layout (Magic R+C, noise on the PEX devices), at tt,
  ss/125 °C/1.62 V and ff/−40 °C/1.98 V, every row (MC runs per view and the seed from `ci:` in
  `spec/mlsa.yaml`: 30 and 10, seed 1), and noise over VCM (0.7, 0.8, 1.0 V) at tt on the schematic (the
  extracted VCM is `chimla compare`'s: `ci.vcm_views`, listed by `chimla unmet`); which of
  these figures fail is held exactly by the ledger (`tests/test_ledger.py`), so no rival is held at fewer corners
  and no "at least one rival passes" stands in for a row;
- the half-width input (offset) and Ctail/3 (noise) faults must FAIL; the static `.noise` check (±15 %) and σ at
  NT/2 (z < 3); the decision and CLK-Q read a second way (own deck, spicelib, `tests/test_decide.py`);
- DRC (KLayout full deck + Magic) and LVS with pins of the three cells, the planted layout faults at their edges,
  the 8x8 TCAM (schematic, layout, extraction at the three corners, ML–SL fault);
- every gate at its edge (`tests/test_gates.py`, `tests/test_ledger.py`, `tests/test_layout.py`).
The check, noise, VCM, compare and ledger tests share one simulation per case through the result store
(`short_results`, `extracted_results`, `vcm_schematic`, `vcm_extracted` fixtures in `tests/conftest.py`). A
record's key hashes the cell netlist, the spec's conditions and rows, the bench modules and templates and
`check.measure` (not the table and verdict code, so a gate edit re-measures nothing). Hang guards, not limits:
ngspice 6000 s a run (the longest measured, the extracted dynamic bias's noise deck, 373 s), the layout tools
as in the sign-off section.

Measured cold (empty `build/`), `CHIMLA_JOBS=2 taskset -c 6,7` (2 of the 8 cores, which other engineers' jobs
were also using), `/usr/bin/time -v` (CPU = user+sys of pytest and its children; it too grows with the load: aa6f49a and
ba08020 run the same simulations):

| tree | tests | load | wall | CPU |
|---|---|---|---|---|
| 310b5c1 + one ngspice thread | 104 | 5-7 | 24.9 min | 38.9 CPU-min |
| aa6f49a (VCM added) | 107 | 5-7 | 27.9 min | 49.8 CPU-min |
| ba08020 | 107 | 2.6-5 | 22.3 min | 40.0 CPU-min |
| 2999992 (failing σ re-measured on a wider sweep) | 107 | 6-9 | 27.0 min | 48.2 CPU-min |
| 3f7a097 (likelihood fit, σ near the limit pooled over 3x the strobes), `bash .ci/run` in a fresh clone | 109 | 5-8 | 31.0 min | 50.9 CPU-min |
| 61053a3 (double tail of h-dt4, held after extraction at the three corners), `bash .ci/run` in a fresh clone | 110 | 1.7-2 | 27.5 min | 47.4 CPU-min |
| 2507ea0 (issue 12: every rival in both views at the three corners, VCM 0.7/0.8/0.85/1.0 V in both views), fresh clone | 408 | 6 | 70.2 min | 121 CPU-min |
| 83984e7 + 24 strobes a point, VCM without 0.85 V in both views, other SAs on a 2x2 array; stopped at 52 min in `test_tcam` (would end ~58 min) | — | 2-6 | > 52 min | — |
| 9da3530 (extracted VCM left to compare, 36 strobes), `bash .ci/run` in a fresh clone | 405 | 2 | 56.5 min | 98.6 CPU-min |
| 54f43dd (issue 13: every bench periodic, first strobe and steady state; reduced model library; the old circuits, 13 failed), fresh clone | 433 | 5-6 | 44.3 min | 78.7 CPU-min |
| f11494f (the history-free circuits; 3 failed: ledger, dynamic bias Di balance), fresh clone | 433 | 5-8 | 51.4 min | 91.8 CPU-min |
| 70a074b (issue 13 done), `bash .ci/run` in a fresh clone | 433 | 2 | 39.3 min | 69.2 CPU-min |

The VCM test failed on the double tails' earlier schematics (VCM 1.0 V: doubletail 1.20 ± 0.14 mV, dynbias
2.84 ± 0.36 mV); both were re-designed (doubletail pre-amp tail M3 0.42/0.25; dynbias PMOS-enabled second stage)
and now hold 0.34 / 0.53 / 0.65 / 0.66 mV (the double tail of docs/doubletail_extracted.md, h-dt4) and 0.37 / 0.54 /
0.46 / 0.56 mV at 0.7 / 0.8 / 0.85 / 1.0 V (StrongARM 0.38 / 0.55 / 0.57 / 0.76 mV; tt, schematic, 252 strobes per
point, likelihood fit; report/compare.md). A cold `bash .ci/run` in a fresh clone of
00c29d6 on this machine (8 cores, `CHIMLA_JOBS=8`, a `chimla compare` running beside it): 107 passed in 18.5 min,
18.9 min for the whole script.

Periodic operation (issue 13) costs each transient bench 3 strobes instead of one, 5 or 9 where a node is still moving, and the offset MC a second, steady bisection; the reduced model library (0.1 s to load against 10-11 s, several hundred ngspice processes a run) more than paid for it: 56.5 → 39.3 min.
Where a 2-core run goes (2507ea0, JUnit times): the schematic checks 9.7 min, the extracted checks 18.8 min (the
dynamic bias's three corners alone ~9 CPU-min: its noise is measured at an 8.5-9 ns period), noise over VCM in
both views 21.5 min, the TCAM tests 13 min, noise checks 3.8 min, the rest ~3 min; ngspice's noise decks are
~65 % of its simulation time. What brought it down: the VCM centre point dropped (it never set a worst figure), the
short noise run skipped where the check's own CLK-Q is 1.5x beyond its window (the extracted dynamic bias: all 252
strobes unresolved there, ~5 CPU-min), the other SAs' array sign-off on a 2x2 array (3.9 min → 0.5 min), and the
extracted VCM left to `chimla compare` (listed by `chimla unmet`). Tried and undone: 24 strobes a point instead of
36 saved nothing (σ to ±14 %, more figures fell within two errors of the limit and were pooled over 3x the
strobes). ngspice runs one thread per process (`set num_threads=1` in each run's `.spiceinit`): its default two
OpenMP threads spin at every barrier, and with as many processes as cores they starve each other. The same
decks ran 20-30 % slower in one 2-core run than in another on this shared host, so the table's wall times carry
that spread.

## Layout of the repository

- `spec/mlsa.yaml` — the one source of limits: the brief's figure, the limit in force, unit, conditions, and
  what CI measures (`ci:` MC runs per view, seed).
- `spec/unmet.yaml` — the ledger of figures not met; `spec/brief_items.yaml` — the brief's checklist with the
  tests that prove each item; `chimla/unmet.py` — the list both feed (`chimla unmet`).
- `tech/sky130.yaml` — every SKY130 number the hand analysis uses (oxide, overlap, mismatch slopes, MIM).
- `chimla/sizing.py` — hand analysis; `chimla/netlist.py` — templates → SPICE; `chimla/ngspice.py` — batch runs;
  `chimla/benches/` — one module per bench, `harness.py` holds the shared one-cycle transient.
- `sizes/` — device sizes written by `chimla size` (committed; a test fails if they are stale).
- `docs/milestone1.md` — the hand analysis behind every spec row, with its verdict.
- `build/` — run folders, waveforms and layouts (generated, ignored).

## Stack notes

Python 3.11 with numpy, scipy, jinja2, pyyaml, spicelib; batch ngspice 45 with the kit's
`libs.tech/combined/sky130.lib.spice` sections, read through a reduced copy that `chimla.pdk.model_lib()` writes once
per kit version into the user's cache (`$XDG_CACHE_HOME` or `~/.cache/chimla/models/`, never into the repository):
`models_fet.spice` cut to the two MOS subcircuits the cells are drawn in, every parameter, corner and mismatch file
included from the kit as it lies. It loads in 0.1 s against 10-11 s for the kit's library (which parses the whole
2 MB `models_fet.spice`), and CI starts several hundred ngspice processes; `tests/test_models.py` holds the drain
current and gate charge of both devices equal to the kit library's at tt, ss, ff and ss_mm. Each ngspice process batches all cases of a bench in
one `.control` block; processes run in parallel (`CHIMLA_JOBS`, default min(4, cores), a cap per chimla process),
each on one thread. The benches read ngspice's `wrdata` text (one call per case, no parser needed); spicelib
(named in the brief) reads ngspice's binary raw file in the decision check (`tests/test_decide.py`), a deck of
the test's own (`tests/cases/decide_raw.cir.j2`: finer step, gear integration) whose decision and CLK-Q are held
against the harness's within 10 %.

## Layout and sign-off (`chimla layout`, issue 4)

```
chimla layout --topology {strongarm,doubletail,dynbias,all} [--signoff]    # make signoff = --topology all --signoff
```

`chimla layout` draws each rival as one GDS cell `chimla_<topology>` from the same netlist the benches simulate
(`cell_netlist(topology, load_sizes(topology))`: every W, L, nf and the MIM side come from `sizes/<topology>.yaml`),
and writes `report/layout_<topology>.png`. `--signoff` adds KLayout DRC, Magic DRC, Magic extraction + netgen LVS
and the PEX netlist, prints one verdict per rival (`clean` only when DRC is 0 in both tools, LVS matches uniquely
with every pin paired and without property errors, and the area meets `spec/mlsa.yaml` row `area`: one function,
`chimla.layout.is_clean`), and for `all` writes `report/signoff.md`.
A layout is drawn in a folder of its job's own and renamed, finished, to `build/layout/<topology>/<key>/` (key:
hash of the netlist, the generator's code and `tech/sky130_layout.yaml`; the GDS carries no time stamp, so the
same key gives the same bytes); the PEX netlist is put there once, in one step. Every tool run (DRC, extraction,
LVS, PEX) and every planted fault works on a copy in `<key>/p<pid>/`, so two jobs at once (pytest beside `chimla
compare`, two pytest workers) never write one file (`chimla/layout/cache.py`; all under `build/`, ignored).

How the cell is made (`chimla/layout/`):

| step | module | tool |
|---|---|---|
| SKY130 layer map, routing pitch (0.46 µm), drawn rules | `tech/sky130_layout.yaml`, `tech.py` | — |
| MOS template (fingers, S/D contacts on the grid, gate pads on a gate row), tap template | `devices.py` | project code |
| templates as laygo2 `UserDefinedTemplate`s, laygo2 `PlacementGrid`, one laygo2 `Design` per cell | `laygo.py` | laygo2 0.6.9 |
| which device sits in which band and in what order (sizes never appear here) | `floorplan.py` | — |
| columns, diffusion sharing, wells, npc, MIM, routing, pins | `generate.py`, `router.py` | project code |
| GDS, PNG, planted faults | `generate.write_gds`, `png.py`, `faults.py` | klayout.db (pip `klayout`) |

laygo2 ships no SKY130 technology, so the project writes its own (layer map from the kit's `sky130A.lyp`, grid,
templates). laygo2 places; it has no automatic router, so a small grid router (negotiated congestion, met1
vertical / met2 horizontal on a 0.32 µm wire + 0.14 µm space pitch, met3 only for the MIM) draws the wires, and
klayout.db writes the GDS (laygo2's GDS export needs a layermap file and draws no texts on pin purposes, which Magic
needs for ports). Magic's device generators are not used: the templates are the project's own.

The layout: devices in bands of one type (a tap at the left end of each band, a second one at the right end of
a band longer than 12 µm, n-well over p bands) around one vertical mirror axis shared by all bands. The input
pair shares its tail diffusion on the axis with its dummies outside; the tail device sits with its drain on the
axis, so the tail wire runs straight along it; every device that touches a differential net has its mirror
image across the axis (`floorplan.py` lists the pairs), and the router draws the differential nets (INP/INN,
XN/XP or DIN/DIP) as exact mirror images, routes them first and makes other signals pay to run beside them
(supplies are welcome as shields). OUTP/OUTN are not mirror images: the cross-coupled latch makes them cross.
The shared latch is drawn once as the GDS cell `chimla_latch` (its NMOS half under its PMOS half, outputs in one
column each, cross-coupling routed inside the cell) and instanced by the rival (the StrongARM takes it with OUTN
on the left, since its left input device drives XN, the source of the OUTN-side NMOS); in `dynbias` Ctail is a
real `sky130_fd_pr__cap_mim_m3_1` (capm, met3 bottom plate to VSS, met4 top plate to a met3 island 1.2 µm away)
drawn over the devices. Wires are minimum width between via pads. Pins CLK INP INN OUTP OUTN VDD VSS are met1
texts on the pin purpose (ports for Magic); internal nets (XN, XP, DIN, DIP, TAIL, …) carry plain labels so the
extracted netlists keep the schematic's node names.

Sign-off (one small wrapper per job): `drc.py` runs the kit's `sky130A_mr.drc` with feol, beol, offgrid and
floating_met on (no rule off, nothing waived) and counts the items of the `.lyrdb`, plus Magic's `drc(full)` as a
second opinion; `lvs.py` flattens the cell in Magic, `ext2spice lvs`, and runs netgen with `sky130A_setup.tcl`
against the schematic netlist; `pex.py` extracts C and R (flattened) and renames the subckt to `chimla_<topology>`
with the schematic's pin order. A tool missing, failing or hanging gives `chimla: error: <step> <cell>: <why>`
(exit 2, no verdict). The time limits on the tools are hang guards, never part of a verdict: each sits at least
10x above the longest run measured here with other jobs beside it (load average 5-8 on 8 cores): KLayout DRC of
a cell 9 s (guard 600 s), Magic DRC/extraction/PEX of a cell 2.5 s (300 s), netgen on a cell 0.1 s (300 s); on the
8x8 TCAM array KLayout 14 s (1800 s), Magic extraction 8 s (1800 s), R+C extraction 17 s (1800 s), netgen
0.4 s (600 s), one pattern run on the extracted array 66 s (3600 s in `tests/test_tcam_layout.py`). The
message says which: `lvs chimla_x: netgen timed out after 300 s (hang guard: netgen LVS of a rival cell took at
most 0.1 s)`.

LVS reads netgen 1.5's report for the top cell: `unique` (the graphs match, "Netlists match uniquely"),
`pins_match` (its pin table pairs every pin by name and ends "Cell pin lists are equivalent."), `property_errors`
(a W or L past the kit's 1 % tolerance) and the final result; `match` needs all four. netgen pairs pins by name:
the same pins in another order match, a renamed, dropped or rewired pin does not.

`chimla bench energy --view extracted` also prints the brief's arithmetic with Cp from the extraction
(`chimla/cp_check.py`): Cp = the devices' own C (hand formula) + the wiring C Magic extracts on XN/XP or DIN/DIP;
2·Cp·VDD² (double tail, StrongARM X nodes) or 2·Cp·VDD² − VDD·Cp·(VD1+VD2) (dynamic bias, VD1/VD2 read from the
extracted transient at the end of evaluation) beside the measured energy per decision, and 2·Ctail/Cp.

For the benches: `chimla.layout.extracted_netlist(topology)` (PEX subckt text), `cp_from_extraction(topology)`
(extracted C in fF on XN/XP or DIN/DIP; junction and gate C stay in the device models), `couplings(topology,
net)` (extracted C from one net to each other net, e.g. INP to DIN for the kickback balance),
`area_um2(topology)`. The PEX netlist takes its R network and devices from Magic's `extresist` and its C cards from
a plain C extraction of the same flattened cell: Magic 8.3's `extresist` books each coupling cap again as two
caps to substrate (RTimothyEdwards/magic#550), which doubled the StrongARM's total C (36 fF against 19 fF).
Devices in the extracted netlist carry their drawn junction areas (`ad/as/pd/ps`); the schematic cards carry the
usual estimate (0.29 µm of diffusion beside each outer finger, `netlist.mos`), which netgen ignores in LVS.

Measured on this machine (`make signoff`): KLayout DRC 0 and Magic DRC 0 for all three, LVS "Circuits match
uniquely" without property errors for all three; areas in `report/signoff.md` (116.9 / 112.5 / 114.9 µm² for
strongarm / doubletail / dynbias against 120 µm²). `make signoff` then prints every spec row of each rival from
the extracted netlist beside the schematic's (short corners, tt and the worst corner named; `--runs`, `--seed`,
`--no-figures` for the sign-off views only) and writes that table into `report/signoff.md`; `tests/test_layout.py` (36 tests) took 104 s here beside other jobs (load average 6). 36 random size
sets (W 0.42-2 µm per finger, L 0.15-1 µm, 1-3 fingers, Ctail 3-8 µm a side) all came out DRC-clean in both
tools and LVS-matched.

Planted faults (`faults.py`, made from the clean double-tail layout into `<key>/p<pid>/faults/`, never
committed): a poly shape pushed to 0.15 µm from its neighbour (DRC `poly.2`), OUTP shorted to OUTN through a met3
bridge (LVS mismatch), an INP wire cut (LVS mismatch), the tail M3 drawn 0.1 µm wider (LVS property error). All four
are caught in `tests/test_layout.py`, and each gate is also tried at its edge there: the poly shape at one 5 nm
grid step under the kit deck's poly.2 minimum (caught) and at exactly the minimum (DRC clean); the keeper MKR
(0.42 µm) drawn one grid step wider (1.2 %, past netgen's 1 %: property error); the schematic with one W one grid
step off (property error where the step exceeds 1 %, a match where it does not), a pin renamed, dropped or
swapped with another, one device more (each not clean); a KLayout report with one item, Magic DRC 1, an area one
ulp over the limit or NaN, and each LVS flag (each not clean; zero items and an area equal to the limit are
clean). The area is checked against the bounding box KLayout reads back from the GDS file.

## TCAM array layout (`chimla tcam ... --layout`, issue 5)

`chimla tcam --rows 8 --cols 8 --sa strongarm --pattern tests/cases/walk1.txt --layout` lays out the array
(`chimla/tcam/layout.py`, `leaf.py`), signs it off (`signoff.py`), and runs the patterns on the extraction:
- the layout: leaf cells (16T cell, row and column periphery) drawn and routed with chimla.layout's templates and
  router, one `chimla_<sa>` GDS cell per row, and the same router joining the global nets;
- the sign-off: KLayout DRC on the hierarchical GDS with the kit deck, and Magic extraction of a flat copy plus
  netgen LVS against `array_netlist()`, then a Magic C extraction;
- VREF comes from the array's own generator (VDD/2: four diode-connected pfets, each in its own n-well, and a
  MOS decap), laid out under the SA column and compared by LVS like every other device.

Files go to `build/tcam/<rows>x<cols>_<sa>/<key>/` (the array and the SA cell it instances drawn in the job's own
folder and renamed there finished, as for the cells); sign-off and `chimla.tcam.fault.plant_ml_sl`'s ML–SL bridge
fault work in `<key>/p<pid>/`.
Measured figures, timings and open points are in `report/tcam.md`. Tests: `tests/test_tcam_layout.py`.
