unmet:
  - {rival: flash, view: extracted, condition: tt_27C_1.8V, row: delay, best: "2.0"}
