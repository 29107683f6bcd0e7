unmet:
  - rival: dynbias
    view: extracted
    condition: tt_27C_1.8V
    row: delay
    best: "3.51"
    out_of_reach:
      analysis: docs/no_such_analysis.md
      attempts: [h-db2, h-db3, h-db4]
