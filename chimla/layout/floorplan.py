"""Where each device of a rival sits. Only the order lives here; every size comes from the netlist.

All bands share one vertical mirror axis. A band holds, from the axis outward: an optional centre (the shared
latch sub-layout, itself mirror-symmetric), then mirrored pairs (left device, right device), then single
devices that carry no differential net; a centre may also be one device with its tail terminal on the axis,
so the tail wire runs straight along the axis and couples equally into both halves ('singles': the generator splits them between the two sides so the
bands line up into the narrowest cell). 'mirror' lists the net pairs that are each other's
image across the axis (left net first); the router draws each such pair as mirror images.

'plate_cost' (opt-in, per rival): extra router cost per met2 node under the MIM's met3 bottom plate (VSS), so
wires run in met1 there: met2 couples to the plate ~3x as much. dynbias 2.0: CLK+CLKB+KD wiring C 18.1 -> 14.0 fF,
extracted energy at tt -15 fJ (side 9 measured). Without it the router is unchanged.

'taps' (opt-in, per band): 'left' (default) a tap at the band's left end, plus one at the right end of a long
band; 'both' a tap at each end, mirror images across the axis; 'none' no tap, the band's bodies reach the taps of
the next band. StrongARM: with the input band's one tap at the left, M2's body reached VSS through ~4.8 kOhm of
p-well against ~0.9 kOhm for M1 (Magic R extraction), and the body bounce at the CLK edge moved the extracted trip
point by -2.2 mV (tt/27/1.8) away from the schematic. Its input pair now takes its body from the mirrored taps of
the band above (2.27 kOhm each), which also frees the two tap columns that set the cell width.
'shields' / 'quiet_extra' (opt-in): the nets welcome beside the quiet ones (default VSS and VDD), and nets made
quiet besides the mirrored ones. StrongARM: VDD beside XP only (0.41 fF against 0.16 on XN) and CLK beside OUTP
more than OUTN (0.54 against 0.44 fF) moved the extracted trip by another -2.5 mV; with VSS the only shield and
OUTP/OUTN quiet, every X/OUT coupling mirrors within 0.08 fF.

'split' (opt-in, per band): how many of the band's singles go left of the mirrored part; without it the
generator chooses by width. 'top_pins' (opt-in, per band): {left device of a pair: 'd' or 's'}: that terminal of
both mirror images is contacted at the top of its li strap (the grid row below the gate row) instead of on the S/D
row, so a tall device's drain wire starts next to the band above. Without either key nothing changes.

Latch orientation: the left half of the latch must carry the output that the left input pair side drives.
In the double tails M1 (INP, left) pulls DIN, which drives M10 on OUTP: the latch keeps OUTP on the left.
In the StrongARM M1 pulls XN, the source of MLN2 (OUTN side): the latch is swapped, OUTN on the left.

Input band: the tail device sits on the axis and the input pair outside the MD dummies, drain outward
('outward'): the pre-amp output (XN/DIN) then leaves the band on the cell's outer side and never runs between
the gate pads of the INP-gated devices (M1, MD1, MDC1, MDL1), which the input wire joins. The dummies MDC/MDL
share one short band right above, so the input tree spans two gate rows only.
"""
FLOORPLANS = {
    "strongarm": {
        "latch_swap": True,
        "mirror": [("INP", "INN"), ("XN", "XP"), ("OUTN", "OUTP")],
        # CLK crossed XP only (0.43 fF against 0.03 on XN after extraction: -5 mV of trip point): here every
        # other signal also pays to cross or run beside XN/XP/INP/INN, and CLK keeps off both
        "beside_cost": 8.0,
        "quiet_cross_cost": 10.0,
        "shields": ("VSS",),
        # TAIL quiet too (periodic re-trim): TAIL is reset to VDD, so it falls as KD and CLK rise and rises as they
        # fall; KD's met1 bus ran under TAIL's met2 along the input band (0.86 fF, charged through ~2*VDD twice a
        # cycle). Quiet: KD 3.7 -> 2.4 fF, TAIL-KD 0.47 fF, extracted ff/-40/1.98 energy 228 -> 215 fJ; area 116.9.
        # (TAIL and KD both quiet: 226 fJ, the two no longer repel each other.)
        "quiet_extra": ("OUTP", "OUTN", "TAIL"),
        "bands": [
            {"kind": "n", "center": ("M3", "TAIL"), "pairs": [("MD1", "MD2"), ("M1", "M2")], "outward": {"M1": "d"},
             "taps": "none"},
            {"kind": "n", "center": ("MKR", "CLK"), "pairs": [("MDC1", "MDC2")], "singles": ["MKS"], "taps": "both"},
            {"kind": "n", "center": "LATCH", "taps": "both"},
            {"kind": "p", "center": "LATCH", "pairs": [("MR2", "MR1"), ("MR4", "MR3")], "singles": ["MRT"],
             "taps": "both"},
        ],
    },
    "doubletail": {
        "latch_swap": False,
        # SPP/SPN: the latch PMOS sources, one per side, each fed by its Di-gated M6/M7 (doubletail.spice.j2)
        "mirror": [("INP", "INN"), ("DIN", "DIP"), ("OUTP", "OUTN"), ("SPP", "SPN")],
        "beside_cost": 8.0,
        "quiet_cross_cost": 10.0,
        "shields": ("VSS",),
        "quiet_extra": ("OUTP", "OUTN"),
        "bands": [
            # the pair's drains leave from the top of their straps ('top_pins'): DIN/DIP start next to the band
            # above instead of climbing the 2.75 um pair from its S/D row. Extracted nominal trip -1.5/+1.3/-4.6
            # -> -0.7/+1.3/-3.4 mV at tt/ss/ff (at -4.6 the -5 mV delay case was 0.4 mV from deciding wrong);
            # ff kick 16.8 -> 18.0 mV, delay and energy unchanged
            {"kind": "n", "center": ("M3", "TAIL"), "pairs": [("MD1", "MD2"), ("M1", "M2")], "outward": {"M1": "d"},
             "top_pins": {"M1": "d"}, "taps": "both"},
            # MRT (TAIL -> VDD in reset) the one single of the p band right above the tail
            {"kind": "p", "center": ("MRT", "TAIL"), "pairs": [("MDP1", "MDP2"), ("M6", "M7"), ("M4", "M5")],
             "taps": "both"},
            # MKR, the one single, on the left (split 1; the width heuristic puts it right): on the right KD and
            # SPN ran beside DIP's wire and the extracted trip sat at -1.7/+0.5/-4.2 mV (tt/ss/ff)
            # MKS1/MKS2 (KD -> VSS while TAIL is high) beside the latch, between the two SP bands: TAIL climbs the
            # axis from MRT and ends there (as one 2-finger device at the band's right end TAIL took 7.6 fF of wiring,
            # here 5.0); in the input band, as a pair beside M3, the cell grew to 125 um2 and the trip moved +7 mV.
            # MSR1/MSR2 (SPP/SPN -> VSS while TAIL is high, round 3) inner, MKS outer: 112.5 um2, extracted ss CLK-Q
            # 1.46 ns. Tried: MKS/MSR/M10 114.7 um2 (TAIL 6.3 fF against 8.4, but ss CLK-Q 1.57 ns, energy within
            # 1 fJ), MSR/MKS/M10 118.9, M10/MSR/MKS 112.5 (TAIL 8.5), MSR in the input band 127.2, MKR there 133.8
            {"kind": "n", "center": "LATCH", "pairs": [("MSR1", "MSR2"), ("M10", "M11"), ("MKS1", "MKS2")],
             "singles": ["MKR"],
             "split": 1, "taps": "none"},
            {"kind": "p", "center": "LATCH", "taps": "both"},
        ],
    },
    "dynbias": {
        "latch_swap": False,
        # SPP/SPN: the latch PMOS sources, one per side, each fed by its Di-gated M10/M11 (dynbias.spice.j2)
        "mirror": [("INP", "INN"), ("DIN", "DIP"), ("OUTP", "OUTN"), ("SPP", "SPN")],
        # plate 1.0 / beside 5.0: of twelve (plate, beside, cross) settings tried at MIM side 6.5 the one whose
        # clock couplings into DIN/DIP, SPP/SPN and OUTP/OUTN cancel best (CLK 0.11/0.24 fF against CLKB
        # 0.03/0.22 on DIN/DIP: the rising and the falling edge inject opposite charge); at 2.0/8.0 CLK alone took
        # 0.11/0.30 fF and KD 0.01/0.10, and the extracted trip sat at -7/-5/-10 mV (tt, ss, ff MC means)
        "plate_cost": 1.0,
        # The pre-amp's speed after extraction hangs on VCAP: every 36 mV it starts higher divides the weak-inversion
        # pair current by e (tt). With KD free to run beside them, KD-TAIL and KD-VCAP took 0.44 + 0.45 fF and
        # the KD edge lifted VCAP by ~15 mV; TAIL and VCAP are kept quiet like the differential nets, VSS the
        # only welcome neighbour (as the StrongARM's X/OUT nets).
        "quiet_extra": ("TAIL", "VCAP", "OUTP", "OUTN"),
        # the MIM centred on the axis, its top-plate island on the axis above it: with the island at the plate's
        # lower right, beside M2's drain, VCAP coupled 0.77 fF into DIP and 0.15 into DIN, and the extracted trip
        # sat at -3/-7 mV (tt, ff/-40/1.98); centred: +1/-3 mV
        "mim_on_axis": True,
        "shields": ("VSS",),
        "beside_cost": 5.0,
        "quiet_cross_cost": 10.0,
        "bands": [
            # mirrored taps under the pair, as in the StrongARM: both bodies see the same p-well resistance
            {"kind": "n", "center": ("M3A", "TAIL"), "pairs": [("MD1", "MD2"), ("M1", "M2")], "outward": {"M1": "d"},
             "taps": "both"},
            # M3B on the axis under M3A (VCAP short; docs/dynbias_periodic.md). With MKR there instead and M3B to
            # the side, the extracted trip was -8.3/-6.7/+12.4 mV (tt, ss/125/1.62, ff/-40/1.98; here -1.1/+1.7/+0.1)
            # MCKN left of M3B and MKR right ('split' 1), and MRT inner of the p band's singles: with MCKN, MKR, MCKP
            # and MRT all on the right DIP ran beside them and took 3.39 fF of wiring against 2.40 on DIN; now
            # 2.61 / 2.92 fF, 114.9 um2, extracted tt trip +4.0 / +4.2 mV (first / steady). Tried: the p band's
            # singles split across the axis 120.2-124.3 um2; MRT outer +6.5 mV; MKR left +7.1/+7.3; MEQ outside
            # M12/M13 -0.7/+3.4 (first and steady apart); the n band unsplit with MRT inner -1.7/-4.4 mV
            {"kind": "n", "center": ("M3B", "VCAP"), "singles": ["MCKN", "MKR"], "split": 1},
            # MEQ1/MEQ2: the SPP/SPN equalizer (two in series on CLKB, meeting at SPX), mirrored next to the latch. Extracted
            # tt trip: here +4.0 mV; outside M12/M13 -16.5 (CLK, VCAP routed beside DIP/SPP); in the M3B band -2.3 / -12.6
            {"kind": "n", "center": "LATCH", "pairs": [("MEQ1", "MEQ2"), ("M12", "M13")]},
            # MRT (TAIL reset to VDD, docs/dynbias_periodic.md) is the cell's only extra PMOS: in the p band
            {"kind": "p", "center": "LATCH", "pairs": [("M10", "M11"), ("M4", "M5")], "singles": ["MRT", "MCKP"]},
        ],
    },
}

# The latch sub-layout: NMOS half (MLN1 | MLN2) with the drains inward, PMOS half MLP1 MLP2 sharing SP on the
# axis, so each output sits in one column from the n band to the p band.
LATCH_N = ("MLN1", "MLN2")
LATCH_P = ("MLP1", "MLP2")
LATCH_INTERNAL = ("OUTP", "OUTN")      # nets the sub-layout routes itself
