unmet:
  - rival: strongarm
    view: [extracted
