# The figures CI measures and the project does not meet yet, one entry per (rival, view, condition, row).
# CI holds this list to the measurements both ways (tests/test_ledger.py): a figure that fails and is not
# here fails CI, and an entry whose figure now passes (or that CI no longer measures) fails CI until it is
# removed. `chimla unmet` prints each with its figure, the limit in force and the brief's figure.
# best: the best figure measured so far (CI's short form: 10-run MC seed 1 after extraction, 30 on the
# schematic; noise by decision counts). issue: the open issue that works on it. An entry may carry
# out_of_reach: {analysis: <docs path>, attempts: [three or more recorded attempts]} only with that analysis;
# it then stays printed, as every entry does, with its best figure.
unmet:
  - rival: dynbias
    view: extracted
    condition: tt_27C_1.8V
    row: delay
    best: "3.51 ns"
    issue: 18
    note: Di wiring (2.4-2.6 fF against ~5.8 fF of device C) slows the quench-limited pre-amp (docs/dynbias_extracted.md)
  - rival: dynbias
    view: extracted
    condition: ss_125C_1.62V
    row: delay
    best: "2.36 ns"
    issue: 18
    note: as at tt
  - rival: dynbias
    view: extracted
    condition: ff_-40C_1.98V
    row: delay
    best: "inf: a wrong decision at ±5 mV"
    issue: 18
    note: Ctail fills before Di release the latch at ff/-40 C; the latch then decides on its own offset
  - rival: dynbias
    view: extracted
    condition: ff_-40C_1.98V
    row: offset
    best: "10.07 mV (σ and μ of 10 runs, seed 1)"
    issue: 18
    note: 0.07 mV over; the same stall as the ff delay
