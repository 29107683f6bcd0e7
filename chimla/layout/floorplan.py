"""Where each device of a rival sits: bands of one device type, bottom to top, devices left to right.

Only the order lives here; every size comes from sizes/<topology>.yaml through the netlist. 'LATCH' marks the
shared latch sub-layout: its NMOS half in an n band and its PMOS half in the p band right above, at the same
columns, so the cross-coupling runs straight up. The input pair sits alone and mirrored in the first band with
its dummies outside (MD1 M1 | M2 MD2), sharing the tail diffusion in the middle.
"""
FLOORPLANS = {
    "strongarm": [
        ("n", ["MD1", "M1", "M2", "MD2"]),
        ("n", ["LATCH", "M3", "MCKN", "MKN", "MDC1", "MDC2"]),
        ("p", ["LATCH", "MR1", "MR2", "MR3", "MR4", "MCKP", "MKP"]),
    ],
    "doubletail": [
        ("n", ["MD1", "M1", "M2", "MD2"]),
        ("n", ["MDC1", "M3", "MCKN", "MKN", "MDC2"]),
        ("n", ["LATCH", "M10", "M11"]),
        ("p", ["LATCH", "M4", "M5", "MT2", "MCKP", "MKP"]),
    ],
    "dynbias": [
        ("n", ["MD1", "M1", "M2", "MD2"]),
        ("n", ["MDC1", "M3A", "M3B", "MCKN", "MKN", "MDC2"]),
        ("n", ["LATCH", "M10", "M11"]),
        ("p", ["LATCH", "M4", "M5", "MT2", "MCKP", "MKP"]),
    ],
}

# The latch sub-layout: NMOS half [MLN1][MLN2] with the outputs inward, PMOS half [MLP1 MLP2] sharing SP,
# so OUTP and OUTN sit in one column each from the n band to the p band.
LATCH_N = ("MLN1", "MLN2")
LATCH_P = ("MLP1", "MLP2")
LATCH_INTERNAL = ("OUTP", "OUTN")      # nets the sub-layout routes itself
