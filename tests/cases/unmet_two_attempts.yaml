unmet:
  - rival: dynbias
    view: extracted
    condition: tt_27C_1.8V
    row: delay
    best: "3.51"
    out_of_reach:
      analysis: docs/dynbias_extracted.md
      attempts: [h-db3, h-db4]
