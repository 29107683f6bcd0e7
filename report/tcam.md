# NOR TCAM array: schematic and transistor-level pattern test (issue 5)

## The array with the winner: StrongARM (measured 2026-12-16, sizes of this commit)

The StrongARM is the smallest rival that meets every row after extraction (report/compare.md, report/signoff.md;
the double tail, 1.8 µm² larger, meets them too since 2026-12-16 h-dt4), so it is the array's sense amplifier (`chimla tcam` default `--sa strongarm`). Command:
`chimla tcam --rows 8 --cols 8 --sa strongarm --pattern tests/cases/walk1.txt --layout --corner short`.

Layout: 126.0 x 110.4 µm = 13915 µm² (cell 71.1 µm²), KLayout DRC 0 (feol beol offgrid floating_met), LVS
"Circuits match uniquely", extracted ML C 26.7 fF. On the extracted array (R+C), on-array VDD/2 VREF:

| corner | walk1 (9 searches) | VREF at strobes mV | ML match min / one-mismatch max mV | margin | search energy fJ/bit | SE→ML ps | strobe CLK-Q ps | ngspice s |
|---|---|---|---|---|---|---|---|---|
| tt/27 °C/1.8 V | 0 wrong rows | 891 | 1788 / 3.3 | 887 mV = 88σ | 53.6 | 617 | 395 | 250 |
| ss/125 °C/1.62 V | 0 wrong rows | 800–802 | 1615 / 130 | 670 mV = 67σ | 44.5 | 974 | 733 | 213 |
| ff/−40 °C/1.98 V | 0 wrong rows | 981–982 | 2002 / 0.1 | 981 mV = 98σ | 63.5 | 436 | 217 | 200 |

σ here is the spec's limits (sqrt(10² + 1²) mV), not the SA's measured figures: a conservative bound.
The sections below were measured with the dynamic-bias SA (the array's SA before the extracted figures chose the
winner) and are kept as they were measured; the array, periphery and generator are the same.


Status: the 8x8 array with its own VREF generator is laid out whole (DRC 0 on the kit deck, LVS match with sizes
and pins), and walk1 + the corner words pass on the schematic and on the extracted netlist at tt/27 °C/1.8 V,
ss/125 °C/1.62 V and ff/−40 °C/1.98 V. The ML–SL short planted in the layout is caught by LVS and by the extracted
pattern test. The ff failure of the previous session is explained and fixed
([VREF: cause and fix](#vref-cause-of-the-ff-failure-and-the-fix)); wire R is measured
([Wire resistance](#wire-resistance-measured)).

All figures come from `chimla tcam` runs: ngspice 45, `libs.tech/combined` models, SA sizes from
`sizes/<sa>.yaml` as of commit bf10bfe, TCAM sizes from `sizes/tcam_cell.yaml` (5466c54). Every figure is a
simulation or extraction result; where an estimate is made by hand, the text says so.

## Circuit (`chimla/templates/tcam_*.spice.j2`, sizes in `sizes/tcam_cell.yaml`)

The array uses only `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, plus the MIM Ctail inside the dynbias
SA. Every device of the cell and the periphery is drawn at L = 0.15 µm and W ≥ 0.42 µm (ordinary logic rules); the
VREF generator's diodes are 1/1 µm and its decap 5/5 µm. No ideal element is inside any subcircuit.

| subcircuit | transistors | what it does |
|---|---|---|
| `chimla_tcam_cell` | 16 | Two 6T cells (PD 0.84, PG 0.42, PU 0.42 µm) hold Q1 = data·care and Q0 = ¬data·care. A 4T compare stack (0.5 µm): ML–[Q1]–[SLB]–VSS and ML–[Q0]–[SL]–VSS. X means Q1 = Q0 = 0, so the cell never pulls down. The SL devices sit at the bottom so the SL edge does not couple straight onto ML. |
| `chimla_tcam_row` | 7 | Word-line driver WL = WE·RSEL (NAND2 + inverter) and the clocked ML precharge PMOS (PREB low = precharge). |
| `chimla_tcam_col` | 28 | SL = SE·S1 and SLB = SE·S0 (NAND2 + inverter each), so both are low whenever SE is low, including during precharge. Write drivers use (WE, D) pull-down stacks plus a data inverter. Bit-line precharge PMOS is on while WE is low. |
| `chimla_tcam_vref` | 6 | On-array VREF = VDD/2: four identical diode-connected pfets (`chimla_tcam_vdiode`, W/L 1/1) in series from VSS to VDD, VREF two diodes above VSS. Each sits in its own n-well with body tied to source, so every diode has the same \|Vgs\| and the ratio holds at every corner. A 5×5 µm nfet (`chimla_tcam_vdecap`) is the MOS decap (about 200 fF). |
| `chimla_tcam_8x8` | 1478 (+ 8 MIM) | 64 cells, 8 row drivers, 8 column drivers, the VREF generator, one `chimla_<sa>` per row: INP = ML<r>, INN = VREF, OUTP = MATCH<r>, OUTN = MISS<r>. |

Array pins: `CLK PREB SE WE VREF RSEL<r> S1_<c> S0_<c> W1_<c> W0_<c> MATCH<r> MISS<r> VDD VSS`. The list comes
from `chimla.tcam.array.pins(rows, cols)`. An extracted netlist may list the ports in any order, because they are
matched by name.

VREF modes:
- **Default: the on-array generator, VDD/2.** Measured at the strobes on the extracted array (walk1, dynbias SA
  at Ctail side 6.5, 2026-12-16): 883–884 mV at tt/27 °C/1.8 V, 795 mV at ss/125 °C/1.62 V, 973–975 mV at
  ff/−40 °C/1.98 V; the ideal is 900 / 810 / 990 mV, the 15 mV below it is the SAs' strobe kick on the decap.
  The figures further down that quote a 3/5 VDD generator (1063–1185 mV) are from the run before this change.
  The VREF pin of the array only lets the bench observe it.
- **`--vref V`: a bench pin instead of the generator**, schematic array only (the generator is left out of the
  netlist). Used to measure the SA's VREF window below. `--vref-gen` is accepted and is the default.

Tried and dropped: a pfet-over-nfet divider (0.66–0.89 V over corners; the dynbias SA fails at 0.675 V), and a
3/5 VDD generator (mid-window, but 1.19 V at 1.98 V, outside the SA's characterised VCM range 0.7..1.0 V; see
below).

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
to arrays outside 1..16 × 1..16, an unknown `--sa` or corner, and contradictory options. Nothing is written.

Test patterns in `tests/cases/`:
- `walk1.txt`: a walking one, 8 writes and 9 searches. The all-zero key is one bit off every row.
- `corners.txt`: 8 writes (all 0, all 1, all X, both alternating phases, three mixed-X words) and 14 searches. The keys are all 0, all 1, all X, alternating, masked alternating, and one-bit-off neighbours of every stored word with care bits.
- `tcam_smoke.txt`: a 4-cycle pattern for the corner checks in CI (one match and one one-bit-off row per search).
- `tcam_fault.txt`: a 2-operation pattern for the planted ML0–SL3 short (row 0 must match).
- `tcam_malformed.txt`: a bad file for the error test.

## Measured: 8x8 dynbias, walk1 + corners (23 searches, 184 checked row decisions per run), all pass

Command (from a clean `build/`): `chimla tcam --rows 8 --cols 8 --sa dynbias --pattern tests/cases/walk1.txt
--pattern tests/cases/corners.txt [--layout] --corner short`. VREF from the on-array generator in every row.

Margin is defined as in spec/mlsa.yaml: min(V_ML,match − VREF, VREF − V_ML,1-mismatch) at the strobe (CLK edge),
over every checked row of every search. It is given in units of σ = sqrt(σos² + σn²) with the spec limits
(σos = 10 mV, σn = 1 mV): σ = 10.05 mV, so 3σ = 30.2 mV. "ML low after kick" is the lowest match-row ML between
strobe and read. "Search delay" runs from SE at 50 % until the slowest one-mismatch ML crosses VREF. "CLK-Q" is
the slowest row. Energy counts every bench source (VDD, CLK, control and data) over one search cycle, divided by
64 bits, mean over the 23 searches.

| netlist | corner / temp / VDD | VREF at strobes | match ML min at strobe | 1-mis ML max | margin (≥ 3σ = 30.2 mV) | ML low after kick | search delay | CLK-Q | energy / bit / search |
|---|---|---|---|---|---|---|---|---|---|
| schematic | tt / 27 °C / 1.80 V | 1067–1076 mV | 1883.6 mV | 1.5 mV | 808.1 mV = 80.4 σ | 1488 mV | 148 ps | 414 ps | 19.7 fJ |
| schematic | ss / 125 °C / 1.62 V | 959–968 mV | 1695.0 mV | 1.7 mV | 727.7 mV = 72.4 σ | 1369 mV | 235 ps | 570 ps | 16.6 fJ |
| schematic | ff / −40 °C / 1.98 V | 1175–1185 mV | 2067.7 mV | 1.1 mV | 883.1 mV = 87.9 σ | 1573 mV | 99 ps | 324 ps | 23.2 fJ |
| extracted (C) | tt / 27 °C / 1.80 V | 1063–1073 mV | 1771.7 mV | 3.8 mV | 706.0 mV = 70.3 σ | 1644 mV | 535 ps | 587 ps | 55.6 fJ |
| extracted (C) | ss / 125 °C / 1.62 V | 957–966 mV | 1600.1 mV | 112.5 mV | 641.5 mV = 63.8 σ | 1503 mV | 828 ps | 829 ps | 46.4 fJ |
| extracted (C) | ff / −40 °C / 1.98 V | 1171–1183 mV | 1996.1 mV | 1.0 mV | 822.1 mV = 81.8 σ | 1834 mV | 378 ps | 420 ps | 66.0 fJ |

Wall time of that command: schematic 6 min 22 s (six ngspice runs, two at a time, 98–138 s each); with
`--layout` from a clean `build/tcam` 10 min 28 s (layout, DRC, LVS and C extraction about 1.5 min, then six
extracted runs of 142–188 s each), on the shared machine (load average 9–20).

What the numbers say:
- **The margin is about VREF, 64–88 σ against the required 3 σ.** Every one-mismatch ML is at 0–113 mV at the
  strobe (the 113 mV is ss/125 °C on the extracted array, where the wiring C slows the 1-mismatch discharge) and
  every match ML at 1.60–2.07 V. The smaller side of the margin is match ML − VREF at every corner.
- **Match MLs sit above VDD at the strobe in the schematic** (PREB release couples through the precharge PMOS's
  gate–drain C onto ~20 fF); the extracted ML (28 fF) dilutes the kick, so match MLs sit within 30 mV of VDD.
- **The SA kick on a match ML is 0.3–0.5 V in the schematic, 0.10–0.16 V extracted**, always after the decision
  and at least 0.38 V above VREF (ff/−40 °C schematic: 1573 mV against 1185 mV).
- **Energy per bit per search: 17–23 fJ on the schematic, 46–66 fJ extracted.** Extraction adds the switched
  wiring (SL/SLB 22–32 fF each, ML 28 fF, CLK 69 fF, WL 45 fF; previous session's diagnostic: wiring C, not
  junctions, makes most of the difference).
- **CLK-Q and search delay stay well inside the 10 ns cycle**: strobe 2 ns after SE, outputs read 4.8 ns after
  the strobe. The slowest is ss/125 °C extracted: one-mismatch ML below VREF 828 ps after SE, CLK-Q 829 ps.

Also measured earlier (previous session, VREF pin 0.8 V): a 16x16 array with dynbias (tt, 27 °C) passes a 4-cycle
pattern. Not re-run with the generator.

## VREF: cause of the ff failure, and the fix

The previous session's extracted array failed at ff/−40 °C/1.98 V with VREF = 0.8 V: every miss row (ML at 0 V)
unresolved, match rows fine. Re-measured on today's SA sizes (walk1, extracted, VREF pin 0.8 V): 57 of 57 miss
decisions unresolved at the read (4.8 ns after the strobe), match rows decided in ≤ 0.4 ns, ML levels fine (match
≥ 2005 mV, 1-mismatch ≤ 0.2 mV at the strobe; lowest match ML after the kick 1839 mV). So neither ML margin,
leakage nor precharge/search timing was the problem: the SA did not decide.

Why (SA internal nodes probed in the extracted and schematic array, smoke pattern, ff/−40 °C/1.98 V, VREF 0.8 V):
- In a miss row the SA's INP device is off (ML = 0 V); only the VREF-side input device M2 (W/L 2.75/0.4) drains the
  pre-amp node DIP. OUTN can only rise once DIP has fallen from its precharge (1.98 V, kicked to 2.1–2.2 V by the
  CLK edge) to about 0.9 V, where M11 lets go. The tail sits at 0.08–0.13 V, so M2 has Vgs ≈ 0.7 V: barely above
  its threshold at −40 °C.
- Schematic: DIP fell 0.94 V between 0.2 and 0.8 ns after the strobe, reached 0.92 V at 0.8 ns, CLK-Q 0.94 ns.
- Extracted: DIP fell only 0.35 V in the same interval (2.7× slower at the same tail voltage, so the same M2
  current into about 2.7× the node C) and was still at 1.41 V 1.8 ns after the strobe; the latch never fired.
  The extraction adds to DIP 2.7 fF of wiring plus M2's drain junction (1.11 µm², 6.3 µm perimeter), which the
  schematic devices (no ad/pd) do not carry.
- The charge to remove grows with VDD while M2's drive is set by VREF − Vth, fixed at 0.8 V: the high-VDD, cold,
  fast corner (high VDD, Vth raised by −40 °C) is the worst. ss/−40 °C/1.62 V is next: the same run with VREF
  0.81 V (what a VDD/2 generator gives there) took 4.2 ns of the 4.8 ns window.

The SA's VREF window on the extracted array (smoke pattern, VREF from a bench pin; miss-row / match-row CLK-Q):

| corner / temp / VDD | 0.80–0.81 V | 0.85 V | 0.90 V | 0.97–0.99 V | 1.03 V | 1.08 V | 1.19 V | 1.25 V | 1.32 V |
|---|---|---|---|---|---|---|---|---|---|
| ff / −40 °C / 1.98 V | **unresolved** | 1.96 / 0.40 ns | 0.98 / 0.40 ns | 0.52 / 0.40 ns | | | 0.38 / 0.41 ns | 0.37 / 0.46 ns | **match row → miss** |
| ff / 125 °C / 1.98 V | | | | | | | | 0.41 / 0.47 ns | |
| tt / 27 °C / 1.80 V | | | 0.92 / 0.58 ns | | 0.57 / 0.58 ns | 0.54 / 0.59 ns | | | |
| sf / 27 °C / 1.80 V | | | | | 0.60 / 0.65 ns | | | | |
| fs / 27 °C / 1.80 V | | | | | 0.57 / 0.54 ns | | | | |
| ss / 125 °C / 1.62 V | 1.57 / 0.81 ns | | | 0.80 / 0.82 ns | | | | | |
| ss / −40 °C / 1.62 V | 4.21 / 0.94 ns | | 1.29 / 0.94 ns | 0.92 / 0.95 ns | | 0.84 / 1.00 ns | | | |

- **Floor:** VREF − Vth of the SA's VREF-side device must drive DIP down inside the read window; 0.85 V at ff/−40 °C.
- **Ceiling:** at 1.32 V (ff/−40 °C) the VREF-side device is so strong that the tail (which settles at 0.36 V)
  never quenches it: DIP falls almost as fast as DIN (DIP 0.77 V 0.2 ns after the strobe, against 1.53 V at
  1.19 V) and the match row decided "miss". 1.25 V still decided correctly.
- **3/5 VDD sits inside the window at every corner measured** and makes the match and miss decisions about equally
  fast (e.g. 0.38 / 0.41 ns at ff/−40 °C, 0.92 / 0.95 ns at ss/−40 °C). Its distance to the floor is ≥ 0.16 V
  (ss/−40 °C, at 0.97 V against 4.2 ns at 0.81 V) and to the ceiling 0.06–0.13 V at ff/−40 °C (1.19 V measured
  good at 1.25 V, bad at 1.32 V). The generator's own mismatch is inside that: with equal currents each diode's
  Vth offset moves its own |Vgs|, so σ(VREF) = sqrt(3·(2/5)² + 2·(3/5)²) · σVth = 1.10 · 5.9 mV ≈ 6.4 mV (hand
  estimate from the kit slope 5.856 mV·µm at W·L = 1 µm²; toolchain.md measured up to 2.3× the nominal slope
  at small devices, so up to ~15 mV; not simulated).

The fix, in the circuit: the generator is on-array, always part of the array netlist, laid out and signed off
with it, and set to VDD/2 (four stacked body-tied diode pfets, each in its own n-well). Why VDD/2 and not the 3/5
VDD that sits mid-window: the sense amplifiers are characterised for VCM 0.7..1.0 V (`spec/mlsa.yaml`
`vcm_range_v`), and 3/5 VDD reaches 1.19 V at 1.98 V, outside it. VDD/2 gives 0.81..0.99 V over the supply
corners, above the 0.85 V floor at ff/−40 °C/1.98 V (0.99 V there); the tightest corner is ss/−40 °C/1.62 V
(0.81 V: 4.2 ns of the 4.8 ns window, above), which CI's short corners do not include. Measured with the
generator on the extracted array (walk1, `--corner short`, 2026-12-16): VREF 883 / 795 / 973 mV and worst
strobe CLK-Q 919 / 1563 / 535 ps at tt/27 °C/1.8 V, ss/125 °C/1.62 V, ff/−40 °C/1.98 V; 0 wrong rows at all three.
What the SA side could do: the miss-row decision depends on the VREF-side device's drive into DIP; a pre-amp
whose DIP capacitance is smaller widens the window.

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
- **VREF generator.** `chimla_tcam_vdiode` (one pfet, its own n-well tapped to its source: `build_leaf(...,
  tap_nets=...)`) five times and `chimla_tcam_vdecap` (the 5×5 µm nfet) are leaves like the others, placed in
  columns under the SA column right of the column periphery (`_place_vref`: the shelf height that costs the least
  array area is chosen; today it adds 2.7 µm of width and 2.3 µm of height). The array router joins the diode
  chain, VREF to the eight SA INN ports and the decap, and the stack's ends to VDD/VSS. LVS compares all six
  devices with their bodies, so a diode whose well were tied to the wrong net would fail LVS.
- **Array.** Leaves sit 4 columns / 3 rows apart (n-well space, routing channels). The same negotiated-congestion
  router joins the global nets: ML/WL along rows, SL/SLB/BL×4 down columns, controls, VDD/VSS. It may not use any
  node a leaf or SA uses for another net.
- **Pins.** Every pin of `array.pins(8, 8)` is a met1 pin label. ML<r>, WL<r>, SL<c> and SLB<c> carry plain
  labels, so the extraction keeps these names.
- **Two GDS files.** The hierarchical GDS is used for DRC. A flat copy keeps only the array's own labels and is
  used for extraction: the eight SAs each label INP/OUTP, and those labels must not name different nets alike.

| figure (dynbias, sizes of this commit) | value |
|---|---|
| 16T cell (leaf bounding box) | 11.04 × 6.44 µm = **71.1 µm²**; cell pitch in the array 12.88 × 11.96 µm (gaps are routing channels) |
| array 8x8 with periphery, 8 SAs and the VREF generator | 126.0 × 112.7 µm = **14 205 µm²** (13 610 µm² before the generator) |
| VREF generator | five 1/1 µm diode pfets in five n-wells + the 5×5 µm decap, about 11 × 12 µm in two columns under the SA column |
| devices | 1478 transistors + 8 MIM, all compared by LVS |
| KLayout DRC, `sky130A_mr.drc` feol beol offgrid floating_met | **0** (density/fill not run on this non-final tile) |
| netgen LVS vs `array_netlist(8, 8, sa)` (`sky130A_setup.tcl`) | **Circuits match uniquely**, no property errors, 1479 = 1479 devices, all 63 pins matched |
| same, `--sa strongarm` / `--sa doubletail` | DRC 0 and LVS match for both (tests/test_tcam_layout.py) |
| extracted C on ML<r> (wiring, overlap, coupling; junctions are in the device models via ad/as/pd/ps) | 28.0–28.2 fF |
| extracted C on SL / SLB / WL / CLK / SE / VREF | 21.7–21.8 / 31.8 / 44.8 / 68.7 / 53.3 / 54.2 fF |
| times from a clean `build/tcam`: build (leaves, SA, generator, array routing) / DRC / extract + LVS / C extraction | ~80 s / 6 s / 3.5 s / 3.7 s |

The simulated extraction is C only (Magic `ext2spice cthresh 0` on the flat copy, devices with drawn junction
areas). Wire R is measured separately, below.

### Wire resistance (measured)

`chimla.tcam.signoff.extract_rc` runs Magic's `extresist` on the same flat copy (22 s) and merges in the C cards of
the C-only run (extresist books coupling C twice, as chimla.layout.pex notes). `worst_path_ohm` solves each net's
R network for the largest resistance between any two of its nodes.

| net | metal run (sum of the wire resistors) | largest point-to-point R, contacts included | each device contact |
|---|---|---|---|
| ML<r> | 125 Ω (17 resistors) | 1061 Ω | 236 Ω per compare-drain contact; 407 / 654 Ω into the SA's input and dummy gates |
| SL<c> | 104 Ω | 884 Ω | 109–415 Ω |
| SLB<c> | 100 Ω | 915 Ω | 119–430 Ω |
| VREF | 276 Ω | 2245 Ω | 194–1457 Ω |

The metal itself is 100–280 Ω per net: 125 Ω × 28 fF = 3.5 ps on ML against a 378–828 ps search delay. The
largest point-to-point figures are mostly the local contacts (licon + li into each device), which sit in series with
device on-resistances of several kΩ (a 0.5 µm compare stack).

Simulated: walk1 on the R+C netlist (`chimla tcam --layout --rc`, or `--netlist build/.../chimla_tcam_8x8_rc.spice`),
and, to find which R matters, on copies of it in which only some nets keep their resistors (the others' nodes
merged; a diagnostic, not part of the flow). All pass; margin, energy and VREF barely move; the delays do:

| extracted netlist, walk1 | corner / temp / VDD | 1-mis ML max at strobe | margin | search delay | CLK-Q worst row | energy / bit |
|---|---|---|---|---|---|---|
| C only (the CI / `--layout` netlist) | tt / 27 °C / 1.80 V | 3.4 mV | 724.5 mV = 72.1 σ | 535 ps | 582 ps | 59.7 fJ |
| C + all R | tt / 27 °C / 1.80 V | 33.8 mV | 748.0 mV = 74.4 σ | 726 ps | 708 ps | 58.2 fJ |
| C only | ff / −40 °C / 1.98 V | 0.2 mV | 832.7 mV = 82.9 σ | 378 ps | 409 ps | 71.0 fJ |
| C + all R | ff / −40 °C / 1.98 V | 6.0 mV | 830.7 mV = 82.7 σ | 542 ps | 507 ps | 69.2 fJ |
| C only | ss / 125 °C / 1.62 V | 112.5 mV | 659.2 mV = 65.6 σ | 828 ps | 829 ps | 49.7 fJ |
| C + R of ML, SL, SLB only | ss / 125 °C / 1.62 V | 120.7 mV | 658.8 mV = 65.5 σ | 836 ps | 834 ps | 49.1 fJ |
| C + R of every net but VDD/VSS | ss / 125 °C / 1.62 V | 144.9 mV | 658.5 mV = 65.5 σ | 865 ps | 864 ps | 49.3 fJ |
| C + R of VDD/VSS only | ss / 125 °C / 1.62 V | 202.2 mV | 665.2 mV = 66.2 σ | 1003 ps | 980 ps | 48.2 fJ |
| C + all R | ss / 125 °C / 1.62 V | 240.9 mV | 661.1 mV = 65.8 σ | 1036 ps | 1001 ps | 48.4 fJ |

- **ML and SL wire R does not matter:** +8 ps (1 %) on the search delay and +5 ps on CLK-Q at ss/125 °C, 8 mV on
  the one-mismatch ML. It stays out of the simulated netlist; `tests/test_tcam_layout.py` holds R_metal·C of every
  ML/SL/SLB under 1 % of the SE-to-strobe time (measured 3.5 ps on ML).
- **The supply network's R does:** +175 ps search delay and +151 ps CLK-Q at ss/125 °C from VDD/VSS alone (all R
  together: +208 / +172 ps; tt +191 / +126 ps; ff +164 / +98 ps). VDD and VSS are drawn by the same grid router as
  the signals, at signal width: the largest point-to-point R on VDD is 13 kΩ and on VSS 8.3 kΩ (tap and contact
  resistors included). Every figure still passes with the same margin (the read is 4.8 ns after the strobe), so
  the verdicts above stand; the C-only delays are optimistic by up to 25 % and the R+C ones are the ones to quote
  for timing. Wide supply straps are the fix (not done, see What remains).
- Simulation cost: an R+C walk1 run took 624–702 s against 142–154 s C only, which is why CI simulates C only.

### Planted layout fault: ML0 shorted to SL3

`chimla.tcam.fault.plant_ml_sl(info, 0, 3)` makes the fault from the clean layout. It picks a met1 node of ML0 and
one of SL3, each with no metal above, and joins them through a via1/met2/via2 stack and an L-shaped met3 bridge,
in both GDS copies under `build/tcam/.../fault_ml0_sl3/` (never committed). Measured on this commit's layout (with
the generator):
- **LVS:** "Netlists do not match".
- **`tests/cases/tcam_fault.txt` (write row 0, one search row 0 must match; 3 cycles) on the extraction of the
  faulty layout:** "row 0: expected match, got miss", exit 1. The clean extraction passes the smoke pattern.

## Planted fault (schematic)

`--short-ml-sl ROW,COL` (or `chimla.tcam.array.plant_ml_sl_short`) renames net ML<ROW> to SL<COL> inside the array
subcircuit: a hard short, no element added. On `tcam_fault.txt` (tt, 27 °C): row 0 expected a match and got a miss,
exit 1.

## Tests and their time

`tests/test_tcam.py`: walk1 + corners on the schematic at tt (margin, VREF window, kick, energy, delay asserted);
the smoke pattern on the schematic at ss/125 °C/1.62 V and ff/−40 °C/1.98 V with VREF from the generator, asserted
at 0.57–0.61 VDD; the schematic short; parser, netlist and bad-input tests.
`tests/test_tcam_layout.py`: DRC 0 and LVS match (instances of the SA, the cell and the generator leaves
counted); the smoke pattern on the extraction at tt, ss/125 °C/1.62 V and ff/−40 °C/1.98 V (VREF from the
extracted generator asserted at 0.57–0.61 VDD); the layout short caught by LVS and by `tcam_fault.txt`; the R+C
extraction keeps every device and port, and R_metal·C of every ML/SL/SLB stays below 1 % of the 2 ns from SE to
strobe; DRC/LVS for strongarm and doubletail; bad `--layout`/`--rc` input.

Wall time, measured back to back on the same shared machine (load average 12–15), cold (`build/tcam` removed, so
three SA copies and three arrays are drawn), pinned to 2 cores (`taskset -c 0,1`, `CHIMLA_JOBS=2`),
`pytest tests/test_tcam.py tests/test_tcam_layout.py --durations=0`:

| suite | tests | wall | largest items |
|---|---|---|---|
| before (4774b7c, exported to /tmp and run with `PYTHONPATH`) | 33 | **9 min 49 s** | walk1 + corners 145 s; dynbias layout + sign-off 122 s; strongarm 94 s and doubletail 87 s one after the other; extracted clean + faulty smoke 72 s; schematic short + generator smoke 62 s |
| this commit | 36 | **9 min 36 s** | walk1 + corners 148 s; four extracted runs (tt, ss, ff smoke + the 3-cycle fault) 137 s; strongarm and doubletail side by side in two processes 135 s; dynbias layout + sign-off 104 s; schematic short on the 3-cycle fault pattern 24 s; R+C extraction 20 s |

The two extra extracted corner runs and the R+C extraction are paid for by drawing the other two arrays in
parallel and by the shorter fault pattern. A first version that also ran the schematic smoke at ss and ff took
9 min 46 s; those two runs were dropped (the extremes are checked on the extraction, the harder case; the
schematic extremes are in the table above from `--corner short`).

- One 8x8 pattern run is one ngspice process, with KLU and a maximum step of 200 ps.
- ngspice is linked with OpenMP and used about 1.8 cores per process, even with `OMP_NUM_THREADS=1`.

## Command

```
chimla tcam --rows 8 --cols 8 --sa dynbias --pattern tests/cases/walk1.txt [--pattern tests/cases/corners.txt]
            [--layout [--rc]] [--corner tt --temp 27 --vdd 1.8 | --corner short] [--vref 0.8]
            [--sigma-os 10 --sigma-n 1] [--netlist extracted.spice] [--short-ml-sl 0,3]
            [--write-netlist tcam_8x8.spice]
```

- Exit codes: 0 pass, 1 wrong row or margin < 3 σ (any corner), 2 bad input: one line
  `chimla: error: ...` on stderr, nothing written (checked: rows 17, cols 0, a malformed pattern line named with
  its line number and why, unknown SA, `--corner short` with `--temp`, `--rc` without `--layout`, `--vref` with an
  extracted netlist; `--write-netlist` is not created in any of them).
- `chimla.tcam.array.array_netlist(rows, cols, sa)` gives the LVS reference netlist, generator included
  (`vref_gen=False` leaves it out for a bench pin).

## What remains

- **Ceiling of the VREF window at ff/−40 °C is 0.06–0.13 V above the generator** (1.25 V good, 1.32 V bad against
  1.18 V). Comfortable against the generator's ~6 mV mismatch, but it is the tighter side; an SA re-sizing changes
  both edges, so the VREF sweep above should be re-run after the SA team's new sizes land.
- **Supply grid:** VDD/VSS are router-width wires (worst point-to-point 13 kΩ / 8.3 kΩ); their R adds up to 25 %
  to search delay and CLK-Q (ss/125 °C: 828 → 1003 ps). Wide met3/met4 straps with via stacks to every leaf's rails
  would remove most of it. Not done.
- Wire R is simulated on walk1 only (`--layout --rc`), not in CI's extracted pattern runs (4× the simulation time).
- Not done: Magic DRC as a second opinion on the array; density/fill; Monte Carlo of the array (SA offset and the
  generator's mismatch together); selective precharge; 16x16 beyond the previous session's smoke run.
- The cell is 71 µm² and could shrink; its pitch in the array is mostly routing channel.
