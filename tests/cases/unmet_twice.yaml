unmet:
  - {rival: dynbias, view: extracted, condition: tt_27C_1.8V, row: delay, best: "3.5"}
  - {rival: dynbias, view: extracted, condition: tt_27C_1.8V, row: delay, best: "3.4"}
