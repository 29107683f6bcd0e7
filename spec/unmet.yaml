# The figures CI measures and the project does not meet yet, one entry per (rival, view, condition, row).
# CI holds this list to the measurements both ways (tests/test_ledger.py): a figure that fails and is not
# here fails CI, and an entry whose figure now passes (or that CI no longer measures) fails CI until it is
# removed. `chimla unmet` prints each with its figure, the limit in force and the brief's figure.
# best: the best figure measured so far (CI's short form: 10-run MC seed 1 after extraction, 30 on the
# schematic; noise by decision counts). issue: the open issue that works on it. An entry may carry
# out_of_reach: {analysis: <docs path>, attempts: [three or more recorded attempts]} only with that analysis;
# it then stays printed, as every entry does, with its best figure.
unmet:
  - rival: doubletail
    view: extracted
    condition: tt_27C_1.8V
    row: energy
    best: "245.9 fJ at ±5 mV, first strobe = steady state"
    issue: 17
    note: "periodic operation: TAIL reset to VDD every strobe (MRT) and SPP/SPN to VSS (MSR) for a history-free trip; TAIL 8.4 fF, CLK 6.0 fF, KD 5.1 fF of wiring (docs/doubletail_periodic.md, three rounds)"
  - rival: doubletail
    view: extracted
    condition: ss_125C_1.62V
    row: energy
    best: "208.9 fJ at ±5 mV"
    issue: 17
    note: "as at tt; M6/MDP 0.6 gave 207.0 fJ but 1.508 ns at ss"
  - rival: doubletail
    view: extracted
    condition: ff_-40C_1.98V
    row: energy
    best: "289.2 fJ at ±5 mV"
    issue: 17
    note: "as at tt"
  - rival: dynbias
    view: extracted
    condition: tt_27C_1.8V
    row: delay
    best: "4.1 ns (first and steady strobe)"
    issue: 18
    note: "Di and TAIL wiring slow the quench-limited pre-amp (docs/dynbias_extracted.md); in periodic operation TAIL is reset to VDD"
  - rival: dynbias
    view: extracted
    condition: tt_27C_1.8V
    row: energy
    best: "211 fJ at ±5 mV"
    issue: 18
    note: "TAIL reset and SPP/SPN equalizer (docs/dynbias_periodic.md); 190 fJ when the extracted cell did not decide at ±5 mV"
  - rival: dynbias
    view: extracted
    condition: ss_125C_1.62V
    row: delay
    best: "inf: a +5 mV input decided as a match (nominal trip +6.7 mV)"
    issue: 18
    note: "the extracted cell reads 0.5-4.5 mV more positive than the schematic; the trip moves with MEQ's placement"
  - rival: dynbias
    view: extracted
    condition: ff_-40C_1.98V
    row: noise
    best: "inf: no noiseless decision inside the short window at ff"
    issue: 18
    note: "the same slow pre-amp as the delay row"
  - rival: dynbias
    view: extracted
    condition: ff_-40C_1.98V
    row: delay
    best: "inf: no decision in the window at ±5 mV"
    issue: 18
    note: "Ctail fills before Di release the latch at ff/-40 C"
  - rival: dynbias
    view: extracted
    condition: ff_-40C_1.98V
    row: energy
    best: "205 fJ at ±5 mV"
    issue: 18
    note: "as at tt"
  - rival: dynbias
    view: extracted
    condition: ff_-40C_1.98V
    row: kickback
    best: "20.7 mV (23.2 before the SPP/SPN equalizer)"
    issue: 18
    note: "docs/dynbias_periodic.md: not worked on directly"
  - rival: dynbias
    view: extracted
    condition: ff_-40C_1.98V
    row: margin
    best: "0 sigma: the one-mismatch row not told from a match at ff"
    issue: 18
    note: "the same ff stall"
