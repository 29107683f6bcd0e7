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
    view: schematic
    condition: tt_27C_1.8V VCM 0.70 V
    row: noise
    best: "inf at VCM 0.70 V: 252 of 252 strobes unresolved in the 2.65 ns window (0.43 / 0.63 mV at 0.8 / 1.0 V)"
    issue: 18
    note: "the pair near threshold at VCM 0.7 V with the quench-limited tail; the MCKN overlap that sends TAIL's reset charge to VSS was shortened so the Ctail/3 fault stays undecided (docs/dynbias_periodic.md)"
  - rival: dynbias
    view: extracted
    condition: tt_27C_1.8V
    row: noise
    best: "inf: no noiseless decision inside the noise bench's window (0.45-0.50 mV in the earlier floorplans)"
    issue: 18
    note: "the extracted pre-amp too slow for the short noise window; the trip moves with every floorplan change (floorplan.py)"
  - rival: dynbias
    view: extracted
    condition: tt_27C_1.8V
    row: delay
    best: "4.1 ns in the floorplan before DIN/DIP were balanced (2.40/3.39 fF); inf now: no decision at -5 mV"
    issue: 18
    note: "Di and TAIL wiring slow the quench-limited pre-amp (docs/dynbias_extracted.md); extracted trip +4.0/+4.2 mV (first/steady) against +0.3 on the schematic"
  - rival: dynbias
    view: extracted
    condition: tt_27C_1.8V
    row: energy
    best: "190 fJ (an earlier cell that did not decide at ±5 mV); 201.6 fJ now"
    issue: 18
    note: "TAIL reset every cycle and the SPP/SPN equalizer (docs/dynbias_periodic.md)"
  - rival: dynbias
    view: extracted
    condition: tt_27C_1.8V
    row: margin
    best: "0 sigma: the match row not decided in steady state at tt"
    issue: 18
    note: "the same slow pre-amp as the delay row"
  - rival: dynbias
    view: extracted
    condition: ss_125C_1.62V
    row: delay
    best: "inf: a +5 mV input decided as a match (nominal trip +7.4 mV, MC mean)"
    issue: 18
    note: "the extracted cell reads 4-7 mV more positive than the schematic"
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
    row: kickback
    best: "20.7 mV (21.1 with DIN/DIP balanced; 23.2 before the SPP/SPN equalizer)"
    issue: 18
    note: "docs/dynbias_periodic.md: not worked on directly"
  - rival: dynbias
    view: extracted
    condition: ff_-40C_1.98V
    row: margin
    best: "0 sigma: the one-mismatch row not told from a match at ff"
    issue: 18
    note: "the same ff stall"
