# Sign-off of the three rivals

Written by `chimla layout --topology all --signoff` (`make signoff`).

| rival | KLayout DRC (sky130A_mr, feol+beol+offgrid+floating_met) | Magic DRC | LVS (netgen) | area µm² (limit 120) | verdict |
|---|---|---|---|---|---|
| strongarm | 0 | 0 | match uniquely, no property errors | 116.5 | clean |
| doubletail | 0 | 0 | match uniquely, no property errors | 117.0 | clean |
| dynbias | 0 | 0 | match uniquely, no property errors | 98.6 | clean |
