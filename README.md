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

All three share `latch.spice.j2` (the latch stage) and `input_pair.spice.j2` (the input pair with its
kickback compensators, see `docs/milestone1.md` §kickback); the double tails share `second_stage.spice.j2`.
Pins: `CLK INP(ML) INN(VREF) OUTP OUTN VDD VSS`. No ideal element is in a cell: Ctail is
`sky130_fd_pr__cap_mim_m3_1`. Ideal sources, the ML precharge switch and the 50 fF ML live in the benches only.

## Commands

```
chimla size --topology {strongarm,doubletail,dynbias,all} --spec spec/mlsa.yaml   # hand analysis, writes sizes/<t>.yaml
chimla bench decide --topology all --corner tt --temp 27 [--vdd 1.8]              # ±5 mV decisions, delay, energy, kick
```

`layout`, `tcam` and `compare` answer "not built yet" (exit 2) until their issues land.
Bad input (unknown topology or corner, temperature outside −40..125 °C, malformed or incomplete spec, no
`PDK_ROOT`/`sky130A`) gives one line on stderr and exit code 2; nothing is written.

## Layout of the repository

- `spec/mlsa.yaml` — the one source of limits: the brief's figure, the limit in force, unit, conditions.
- `tech/sky130.yaml` — every SKY130 number the hand analysis uses (oxide, overlap, mismatch slopes, MIM).
- `chimla/sizing.py` — hand analysis; `chimla/netlist.py` — templates → SPICE; `chimla/ngspice.py` — batch runs;
  `chimla/benches/` — one module per bench, `harness.py` holds the shared one-cycle transient.
- `sizes/` — device sizes written by `chimla size` (committed; a test fails if they are stale).
- `docs/milestone1.md` — the hand analysis behind every spec row, with its verdict.
- `build/` — run folders, waveforms and layouts (generated, ignored).

## Stack notes

Python 3.11 with numpy, scipy, jinja2, pyyaml; batch ngspice 45 with `libs.tech/combined/sky130.lib.spice`
(loads in ~3.5 s, against 15–48 s for the ngspice one). Each ngspice process batches all cases of a bench in
one `.control` block; processes run in parallel (`CHIMLA_JOBS`, default min(4, cores)).
