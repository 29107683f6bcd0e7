# NOR TCAM array: schematic and transistor-level pattern test (issue 5)

Status: the schematic (SPICE) array and its write-then-search test work and are measured. The layout is also
measured (see [Layout and sign-off](#layout-and-sign-off-measured)): DRC 0 on the kit deck, LVS match with sizes,
Magic C extraction, and walk1 + corners passing on the extracted netlist. The ML–SL short planted in the layout is
caught by LVS and by the extracted pattern test.

All figures below come from `chimla tcam` runs on the schematic netlist: ngspice 45, `libs.tech/combined`
models, SA sizes from `sizes/<sa>.yaml` as of commit ec2ad82, TCAM sizes from `sizes/tcam_cell.yaml`.
Every figure is a simulation result. Where an estimate is made by hand, the text says so.

## Circuit (`chimla/templates/tcam_*.spice.j2`, sizes in `sizes/tcam_cell.yaml`)

The array uses only `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, plus the MIM Ctail inside the dynbias
SA. Every device is drawn at L = 0.15 µm and W ≥ 0.42 µm (ordinary logic rules). No ideal element is inside any
subcircuit.

| subcircuit | transistors | what it does |
|---|---|---|
| `chimla_tcam_cell` | 16 | Two 6T cells (PD 0.84, PG 0.42, PU 0.42 µm) hold Q1 = data·care and Q0 = ¬data·care. A 4T compare stack (0.5 µm): ML–[Q1]–[SLB]–VSS and ML–[Q0]–[SL]–VSS. X means Q1 = Q0 = 0, so the cell never pulls down. The SL devices sit at the bottom so the SL edge does not couple straight onto ML. |
| `chimla_tcam_row` | 7 | Word-line driver WL = WE·RSEL (NAND2 + inverter) and the clocked ML precharge PMOS (PREB low = precharge). |
| `chimla_tcam_col` | 28 | SL = SE·S1 and SLB = SE·S0 (NAND2 + inverter each), so both are low whenever SE is low, including during precharge. Write drivers use (WE, D) pull-down stacks plus a data inverter. Bit-line precharge PMOS is on while WE is low. |
| `chimla_tcam_vref` | 3 | Optional on-array VREF (`--vref-gen`): two identical diode-connected pfets in series. Each sits in its own n-well with body tied to source, so VREF = VDD/2. A 5×5 µm nfet serves as a MOS decap (about 200 fF). |
| `chimla_tcam_8x8` | 1472 (+ 8 MIM) | 64 cells, 8 row drivers, 8 column drivers, one `chimla_<sa>` per row: INP = ML<r>, INN = VREF, OUTP = MATCH<r>, OUTN = MISS<r>. |

Array pins: `CLK PREB SE WE VREF RSEL<r> S1_<c> S0_<c> W1_<c> W0_<c> MATCH<r> MISS<r> VDD VSS`. The list comes
from `chimla.tcam.array.pins(rows, cols)`. An extracted netlist may list the ports in any order, because they are
matched by name.

VREF modes:
- **Default: bench-only pin** at the spec's 0.8 V, documented in the bench deck's header.
- **`--vref-gen`: real on-array generator.** It measured 0.80–0.82 V at 1.62 V, 0.89–0.91 V at 1.8 V and 0.99–1.00 V at 1.98 V at the strobes, across corners.

A pfet-over-nfet divider was tried first and dropped: it moved from 0.66 to 0.89 V over corners, and the dynbias SA fails at 0.675 V (see below).

Clocking: one operation per 10 ns strobe period (100 MHz). Times are fractions of T.

| operation | phase | timing |
|---|---|---|
| search | precharge | PREB low 0–0.25, with SL and SLB low |
| search | search | SE high 0.30–0.95 |
| search | strobe | CLK rises at 0.50; outputs are read at 0.98; CLK falls at 1.0 (SA reset) |
| write | data set-up | 0.05 |
| write | row select | RSEL 0.10–0.80 |
| write | write enable | WE 0.20–0.70; ML stays precharged |

## Pattern files (`chimla/tcam/pattern.py` holds the full format text)

```
# comment
write  <row> <word>        # word: one char per column, column 0 first: 0 1 X
search <key> <expected>    # key: 0 1 X (X masks the column: SL = SLB = 0); expected: one char per row, row 0 first:
                           # 1 match, 0 miss, - not checked
```

The parser checks every expected vector against the stored words. Any row never written must be `-`. A wrong line
gives one line `chimla: error: pattern <file> line <n>: <why>` and exit 2. The same one-line error and exit 2 apply
to arrays outside 1..16 × 1..16, an unknown `--sa`, and `--vref` combined with `--vref-gen`. Nothing is written.

Test patterns in `tests/cases/`:
- `walk1.txt`: a walking one, 8 writes and 9 searches. The all-zero key is one bit off every row.
- `corners.txt`: 8 writes (all 0, all 1, all X, both alternating phases, three mixed-X words) and 14 searches. The keys are all 0, all 1, all X, alternating, masked alternating, and one-bit-off neighbours of every stored word with care bits.
- `tcam_smoke.txt`: a 4-cycle pattern for the planted fault and the generator check.
- `tcam_malformed.txt`: a bad file for the error test.

## Measured: 8x8, walk1 + corners (23 searches, 184 checked row decisions per run), all pass

Margin is defined as in spec/mlsa.yaml: min(V_ML,match − VREF, VREF − V_ML,1-mismatch) at the strobe (CLK edge).
It is given in units of σ = sqrt(σos² + σn²), with the spec limits as defaults: sqrt(10² + 1²) = 10.05 mV.
"ML low after kick" is the lowest match-row ML between strobe and read, i.e. after the SA's kickback. "Search delay"
runs from SE at 50 % until the slowest one-mismatch ML crosses VREF. "CLK-Q" is the slowest row. Energy counts all
bench sources (VDD, CLK and the control/data sources) over one search cycle, divided by 64 bits.

| SA | corner / temp / VDD | VREF | match ML min at strobe | 1-mis ML max | margin | ML low after kick | search delay | CLK-Q | energy / bit / search |
|---|---|---|---|---|---|---|---|---|---|
| dynbias | tt 27 °C 1.8 V | pin 0.80 | 1893.8 mV | 1.3 mV | 798.7 mV = 79.5 σ | 1440 mV | 169 ps | 598 ps | 18.1 fJ |
| strongarm | tt 27 °C 1.8 V | pin 0.80 | 1873.7 mV | 1.2 mV | 798.8 mV = 79.5 σ | 1511 mV | 183 ps | 643 ps | 16.2 fJ |
| doubletail | tt 27 °C 1.8 V | pin 0.80 | 1878.7 mV | 1.5 mV | 798.5 mV = 79.5 σ | 1475 mV | 178 ps | 541 ps | 19.0 fJ |
| dynbias | ss 125 °C 1.62 V | pin 0.80 | 1703.4 mV | 2.4 mV | 797.6 mV = 79.4 σ | 1315 mV | 258 ps | 582 ps | 14.4 fJ |
| dynbias | ff −40 °C 1.98 V | pin 0.80 | 2078.5 mV | 2.8 mV | 797.2 mV = 79.3 σ | 1556 mV | 123 ps | 676 ps | 23.5 fJ |
| dynbias | sf 27 °C 1.8 V | pin 0.80 | 1890.2 mV | 2.6 mV | 797.4 mV = 79.3 σ | 1422 mV | 158 ps | 568 ps | 17.3 fJ |
| dynbias | fs 27 °C 1.8 V | pin 0.80 | 1895.8 mV | 1.7 mV | 798.3 mV = 79.4 σ | 1481 mV | 183 ps | **1301 ps** | 25.5 fJ |
| dynbias | tt 27 °C 1.8 V | gen 894–908 mV | 1893.5 mV | 1.2 mV | 894.7 mV = 89.0 σ | 1466 mV | 159 ps | 550 ps | 19.5 fJ |
| dynbias | ss 125 °C 1.62 V | gen 805–822 mV | 1703.3 mV | 2.4 mV | 805.2 mV = 80.1 σ | 1339 mV | 256 ps | 860 ps | 16.8 fJ |
| dynbias | ss −40 °C 1.62 V | gen 800–806 mV | 1675.1 mV | 0.0 mV | 800.1 mV = 79.6 σ | 1349 mV | 233 ps | 1126 ps | 17.1 fJ |
| dynbias | ff −40 °C 1.98 V | gen 985–997 mV | 2078.1 mV | 2.8 mV | 985.2 mV = 98.0 σ | 1584 mV | 107 ps | 322 ps | 22.3 fJ |
| dynbias | sf 27 °C 1.8 V | gen 894–904 mV | 1889.8 mV | 2.6 mV | 894.3 mV = 89.0 σ | 1443 mV | 148 ps | 483 ps | 18.5 fJ |
| dynbias | fs 27 °C 1.8 V | gen 888–907 mV | 1878.1 mV | 0.9 mV | 890.4 mV = 88.6 σ | 1546 mV | 185 ps | 447 ps | 21.7 fJ |

Also measured: a 16x16 array with dynbias (tt, 27 °C, pin 0.8 V) passes a 4-cycle pattern. Only that run was made at
16x16.

### What the numbers say

- **Margin is not the limit.** With the strobe 2 ns after SE, every one-mismatch ML has fallen to about 0 V (the
  worst took 0.26 ns, at ss / 125 °C), and every match ML sits above VDD. The margin is therefore about VREF itself, at 80–98 σ
  against the required 3 σ.
- **Match MLs sit 70–100 mV above VDD at the strobe.** Releasing PREB couples the precharge PMOS's gate-drain
  capacitance onto an ML of only about 20 fF. That figure is a hand estimate, with no wiring: 16 compare-device drains
  about 10 fF, SA input about 8 fF, precharge drain about 1 fF. It is well below the spec's 50 fF.
- **The SA kickback on a match ML is 0.35–0.5 V.** At the strobe edge, a match ML at about 1.9 V drops to 1.32–1.58 V
  (the "ML low after kick" column). The SA input pair, strongly on at this common mode, draws its channel charge
  from a line 2.5× smaller than the 50 fF the compensators were sized for. The drop comes after the decision and
  stays more than 0.5 V above VREF in every run. The layout's wiring will add ML capacitance and shrink it.
- **VREF has a floor set by the SA, not by the ML levels.** The "VREF window" the tool prints (about 30 mV to
  1.85 V) only counts ML levels. On the smoke pattern (dynbias, tt) the miss row, with ML at 0 V, resolves:

  | VREF | miss row, ML = 0 V |
  |---|---|
  | 0.90 V (generator) | in 552 ps |
  | 0.80 V | in 579 ps |
  | 0.75 V | in 1.62 ns |
  | 0.70 V | in 3.38 ns |
  | 0.675 V | unresolved, both rows wrong |

  The input pair needs VREF well above its threshold when INP is at ground. Keep VREF at or above 0.8 V. The VDD/2
  generator gives at least 0.80 V at 1.62 V.
- **The slowest case is fs / 27 °C with VREF = 0.8 V: 1.30 ns CLK-Q** on a miss row (slow pfet latch, low VREF overdrive).
  The generator's 0.9 V brings it to 0.45 ns.
- **Energy per bit per search is 14–26 fJ, and the SAs dominate it.** This is an inference from the decide bench, not a
  separate measurement: dynbias there is about 145 fJ per decision, and 8 × 145 fJ / 64 bits = 18 fJ/bit. The
  array part (ML precharge, SL drivers) is roughly 2–5 fJ/bit.


## Layout and sign-off (measured)

```
chimla tcam --rows 8 --cols 8 --sa dynbias --pattern tests/cases/walk1.txt [--pattern ...] --layout
```

`--layout` does four things. It builds the array (or reuses it when the netlist, the SA sizes and the generator
code are unchanged). It runs the sign-off. It prints one line (area, DRC, LVS, extracted ML C, step times). It then
runs the patterns on the extracted netlist. If DRC or LVS is not clean, it exits 1 without simulating. Every file
goes to `build/tcam/<rows>x<cols>_<sa>/` (ignored). Picture: `report/tcam_array.png`.

How the layout is built (`chimla/tcam/layout.py`, `leaf.py`, `signoff.py`, `fault.py`):
- **Leaf cells.** `chimla_tcam_cell` (16T), `chimla_tcam_row` (WL NAND2 + inverter, ML precharge) and
  `chimla_tcam_col` (two SL drivers, two write drivers with bit-line precharge, flattened) are drawn from the same
  netlist `array_netlist()` gives.
  - They use chimla.layout's device templates, laygo2 placement and grid router.
  - Devices sit in bands of one type, packed with diffusion sharing. Every band has taps; every p band has an n-well.
  - Ordinary logic rules only, L = 0.15 µm.
  - Each leaf routes all its own nets. Each port also reaches a fixed node on the leaf margin: column nets at the
    top and bottom, row nets at the left and right. This is how the array router always finds the port.
- **SA.** One `chimla_<sa>` per row is instanced from the GDS that `chimla.layout.generate` draws from today's
  `sizes/<sa>.yaml` into the array's own folder (`build/tcam/.../sa/`), not redrawn.
  - Its pin trees and taken nodes are read from its JSON, and its pads from its GDS. No SA geometry is hard-coded.
  - The SA is drawn into the array's own folder because `build/layout/<sa>` is rebuilt by other runs. A GDS
    swapped between reading its JSON and its shapes joined MATCH/MISS/CLK to VSS in one of my builds.
  - **The array's copy of the SA is drawn with `input_exits=True`.** INP and INN each also run to the SA's bottom
    margin, at mirror-image columns. The default `chimla layout` cell is unchanged. This was needed because the
    router change of d6ecce7 routes dynbias's INP entirely under its MIM plate, walled in on met1 and met2, where a
    met3 exit is impossible. The SA netlist, sizes and devices are the same; LVS checks them.
  - Any other SA port found walled in on met1/met2 (flood fill from the cell edge) leaves the cell on a met3 strap,
    kept 0.3 µm clear of the SA's met3. With today's sizes and exits, no port needs one.
- **Array.** Leaves sit 4 columns / 3 rows apart (n-well space, routing channels). The same negotiated-congestion
  router joins the global nets: ML/WL along rows, SL/SLB/BL×4 down columns, controls, VDD/VSS. It may not use any
  node a leaf or SA uses for another net.
- **Pins.** Every pin of `array.pins(8, 8)` is a met1 pin label. ML<r>, WL<r>, SL<c> and SLB<c> carry plain
  labels, so the extraction keeps these names.
- **Two GDS files.** The hierarchical GDS is used for DRC. A flat copy keeps only the array's own labels and is
  used for extraction: the eight SAs each label INP/OUTP, and those labels must not name different nets alike.

| figure (dynbias, sizes of this commit) | value |
|---|---|
| 16T cell (leaf bounding box) | 11.04 × 6.44 µm = **71.1 µm²**; cell pitch in the array 12.88 × 12.42 µm (gaps are routing channels) |
| array 8x8 with periphery and 8 SAs | 123.3 × 110.4 µm = **13 610 µm²** (StrongARM 13 762 µm², double tail 13 813 µm²) |
| devices | 1472 transistors + 8 MIM, all compared by LVS |
| KLayout DRC, `sky130A_mr.drc` feol beol offgrid floating_met | **0** (241 rule categories, 0 items; density/fill not run on this non-final tile) |
| netgen LVS vs `array_netlist(8, 8, sa)` (`sky130A_setup.tcl`) | **Circuits match uniquely**, no property errors, all 63 pins matched |
| same, `--sa strongarm` / `--sa doubletail` | DRC 0 and LVS match for both |
| extracted C on ML<r> (wiring, overlap, coupling; junctions are in the device models via ad/as/pd/ps) | 28.0 fF (27.4 fF before the INP exit; the table below gives the tt figures for both builds; the ss/ff rows and the diagnostic runs used the 27.4 fF build) |
| extracted C on SL/SLB, WL, CLK | 31.6 fF, 44.7 fF, 48 fF |
| times: build (leaves, SA, array routing) / DRC / extract + LVS / C extraction | ~45 s / 5 s / 3.5 s / 3 s |

Extraction is C only (Magic `ext2spice cthresh 0` on the flat copy, devices with drawn junction areas). **Wire
resistance is not in the netlist.** This is a hand estimate, not measured: a 110 µm minimum-width met2 run is about
0.1 Ω/□ × 110 / 0.14 ≈ 80 Ω, against kΩ-range device on-resistances.

### Pattern test on the extracted netlist (tt 27 °C 1.8 V, VREF pin 0.8 V, dynbias)

walk1 + corners (23 searches, 184 row decisions): **all pass**.

| netlist | corner / temp / VDD | match ML min at strobe | 1-mis ML max | margin | ML low after kick | search delay | CLK-Q worst row | energy / bit / search |
|---|---|---|---|---|---|---|---|---|
| extracted, walk1 + corners | tt 27 °C 1.8 V | 1771.2 mV | 3.5 mV | 796.5 mV = 79.3 σ | 1640.5 mV | 638 ps | 2694 ps | 67.7 fJ |
| extracted, walk1 + corners, after the INP exit (ML 28.0 fF; `--layout` run, 1 min 37 s wall) | tt 27 °C 1.8 V | 1771.7 mV | 3.7 mV | 796.3 mV = 79.2 σ | 1641.9 mV | 644 ps | 2490 ps | 66.2 fJ |
| extracted, walk1 | ss 125 °C 1.62 V | 1615.1 mV | 107.2 mV | 692.8 mV = 68.9 σ | 1511.4 mV | 930 ps | 1557 ps | 52.8 fJ |
| extracted, walk1 | ff −40 °C 1.98 V | 2004.7 mV | 0.3 mV | (799.7 mV) | 1834.0 mV | 475 ps | **FAIL: all 64 miss decisions unresolved** | 111.9 fJ |
| extracted, walk1, VREF pin 0.99 V (= VDD/2, what the generator gives) | ff −40 °C 1.98 V | 2004.7 mV | 0.3 mV | 989.7 mV = 98.5 σ | 1835.4 mV | 417 ps | 485 ps | 71.7 fJ |
| schematic, walk1, VREF pin 0.8 V (re-run, same SA sizes) | ff −40 °C 1.98 V | 2067.8 mV | −0.5 mV | 800.5 mV = 79.7 σ | 1569.0 mV | 129 ps | 921 ps | 29.9 fJ |
| schematic, walk1, same SA sizes (re-run for comparison) | tt 27 °C 1.8 V | 1883.9 mV | 0.4 mV | 799.6 mV = 79.6 σ | 1482.3 mV | 175 ps | 739 ps | 22.5 fJ |

What the extraction changes:
- **Wiring C dominates the change.** Two diagnostic runs of walk1 on edited copies of the extracted netlist
  (build/tcam/exp, not part of the flow) separate the two effects:

  | edited copy | energy / bit / search | search delay | CLK-Q worst row |
  |---|---|---|---|
  | wiring C removed, junctions kept | 26.6 fJ | 219 ps | 856 ps |
  | junction areas removed, wiring C kept | 59.3 fJ | 601 ps | 1323 ps |

  The switched wiring is SL/SLB (16 × 31.6 fF), ML (8 × 27.4 fF), CLK, SE and WL. It makes up most of the
  67.7 fJ/bit.
- **Match MLs sit closer to VDD.** Match MLs reach 1.77 V at the strobe against 1.88 V in the schematic, because
  27 fF of wiring dilutes the PREB release kick. The SA kickback on a match ML falls from 0.40 V to 0.13 V for the
  same reason: 1.64 V is the lowest match ML after the kick.
- **The margin is unchanged: about VREF, 79 σ.** At ss 125 °C 1.62 V the one-mismatch ML still sits at 107 mV at the
  strobe, which leaves 69 σ.
- **ff −40 °C 1.98 V with VREF pin 0.8 V fails on the extracted array.** Every miss row (ML at 0 V) stays
  unresolved, while the match rows decide. The schematic passes at the same point, and the extracted array passes
  with VREF = 0.99 V (VDD/2). This is the VREF floor described above (the SA needs VREF well above its input
  pair's threshold when INP is at ground), moved up by the extracted SA wiring. Not analysed further. Until it
  is, use the VDD/2 generator or a VREF that tracks VDD; the generator itself is not laid out yet.
- **CLK-Q of the worst row is 2.7 ns** (0.74 ns schematic), still inside the 4.8 ns from strobe to read. The SA's
  output and internal nodes carry their own extracted wiring here. This has not been analysed further; it is the
  first thing to look at if the strobe period shrinks.

### Planted layout fault: ML0 shorted to SL3

`chimla.tcam.fault.plant_ml_sl(info, 0, 3)` makes the fault from the clean layout, in a script. It picks a met1
node of ML0 and one of SL3, each with no metal above, and joins them through a via1/met2/via2 stack and an
L-shaped met3 bridge. The bridge goes into both GDS copies under `build/tcam/.../fault_ml0_sl3/`, which is never
committed. Measured:
- **LVS:** "Netlists do not match" (the top cell also fails pin matching).
- **Smoke pattern on the extraction of the faulty layout:** row 0 expected a match and got a miss, exit 1.
- **The same smoke pattern on the clean extraction:** pass.

`tests/test_tcam_layout.py` asserts all of this:
- dynbias DRC 0 and LVS match, with 8 SA and 64 cell instances and no foundry cells;
- the extracted smoke pattern passes;
- the fault is caught by both LVS and the pattern;
- DRC 0 and LVS match for strongarm and doubletail;
- bad `--layout` input gives a one-line exit 2.

Measured time, cold (`build/tcam` removed, so three SA copies and three arrays are drawn): **3 min 15 s pinned
to 2 cores** (`taskset -c 0,1`, machine load average 30–47). With the layouts cached it was 2 min 21 s.
`tests/test_layout.py` still passes (14 tests, 23 s) with the `input_exits` hook in place.

A failing tool names the step and the cell (`chimla: error: lvs chimla_tcam_8x8: ...`, exit 2). Magic, netgen
and KLayout logs are kept next to the GDS.

## Planted fault (schematic)

`--short-ml-sl ROW,COL`, or `chimla.tcam.array.plant_ml_sl_short`, renames net ML<ROW> to SL<COL> inside the array
subcircuit. The result is a hard short with no element added. Measured on the smoke pattern with ML0–SL3 (tt, 27 °C):
row 0 expected a match and got a miss. The test fails with exit 1, and `tests/test_tcam.py::test_planted_ml_sl_short_is_caught`
asserts this. The layout version of this fault, caught by LVS and by the extracted pattern test, is not yet built.

## Timings (shared 8-vCPU machine, load average 20–40 from other sessions, so wall times are pessimistic)

- One 8x8 pattern run is one ngspice process, with KLU and a maximum step of 200 ps. Against 50 ps, the decisions
  were identical, ML levels agreed within 12 mV and energy within 3 %, at half the time.
- Run times: walk1 (17 cycles) took 50–110 s wall and corners (22 cycles) 60–130 s, depending on load. Several
  patterns run in parallel (`--pattern` repeated, `CHIMLA_JOBS`).
- `tests/test_tcam.py` (21 tests) took **2 min 3 s** pinned to 2 cores (`taskset -c 0,1`) under that load:
  - walk1 and corners run side by side: 91 s;
  - the short and the generator smoke runs side by side: 29 s;
  - the parser and error tests: about 3 s.
- ngspice is linked with OpenMP and used about 1.8 cores per process, even with `OMP_NUM_THREADS=1`.
- 16x16 with 4 cycles: 4.5 min wall under the same load.

## Command and functions to wire

```
chimla tcam --rows 8 --cols 8 --sa dynbias --pattern tests/cases/walk1.txt [--pattern tests/cases/corners.txt]
            [--corner tt --temp 27 --vdd 1.8] [--vref 0.8 | --vref-gen] [--sigma-os 10 --sigma-n 1]
            [--netlist extracted.spice] [--short-ml-sl 0,3] [--write-netlist tcam_8x8.spice]
```

- The CLI hook is `chimla.tcam.cli.add_parser(sub)`; it sets `fn=cmd_tcam`.
- Exit codes: 0 pass, 1 wrong row or margin < 3 σ, 2 bad input (raised as `ChimlaError`).
- Until it is wired, `python -m chimla.tcam.cli tcam ...` behaves the same.
- `chimla.tcam.array.array_netlist(rows, cols, sa, vref_gen=False)` gives the LVS reference netlist. Use
  `pins()` and `cell_name()` for the pins and the cell name.

## What remains

- Layout, not done:
  - the on-array VREF generator (`--vref-gen`);
  - wire resistance in the extraction;
  - Magic DRC as a second opinion on the array;
  - density/fill;
  - the 2.7 ns worst-row CLK-Q on the extracted array.
- The cell is 71 µm² and could shrink. Its pitch in the array (12.9 × 12.4 µm) is mostly routing channel: the
  leaves route their own nets first, and the array router then uses the 4-column/3-row gaps.
- Not done: Monte Carlo of the array, selective precharge, and runs at 16x16 beyond the smoke pattern.
