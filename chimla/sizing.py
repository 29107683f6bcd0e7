"""Hand analysis and device sizes of the three rivals (`chimla size`).

Every figure is computed from tech/sky130.yaml and spec/mlsa.yaml and printed as it is computed, so a
reader can redo it with a pencil. The design choices a designer makes by judgement (pair length, latch
sizes, compensator ratios trimmed against the transient bench) sit in DESIGN below, one place.
"""
import math
from dataclasses import dataclass, field

import yaml

from . import TOPOLOGIES
from .netlist import check_topology, sizes_path
from .pdk import tech
from .spec import Spec


def dev(w, l, nf=1):
    return {"w": round(w, 3), "l": round(l, 3), "nf": nf}


# Judgement calls, shared where the rivals share circuitry (same latch, same pair, same clock drivers).
SHARED = {
    "MLP": dev(1.0, 0.15), "MLN": dev(0.5, 0.15),          # the one latch stage of all three
    "MCKP": dev(1.0, 0.15), "MCKN": dev(0.5, 0.15),        # CLK -> CLKB
    "MDC": dev(0.42, 0.30),                                # early kick compensator on CLK (minimum width)
}
PAIR_L = 0.4                 # short enough for speed after extraction, long enough that geom(L) stays ~1.15
OFFSET_BUDGET = 0.6          # share of the offset limit given to the input pair
# StrongARM: its latch NMOS (1.0/0.15, STRONGARM below) now takes a small share, so the pair gets more of the limit
# and comes out narrower, which is what keeps its kickback down (charge drawn from the ML ~ W)
# 0.67 since the periodic re-trim (docs/strongarm_periodic.md): at 0.66 the 0.05 um search stopped at 2.27 and the
# rounding gave 2.5, though 2.25 gives 6.57 mV; at 0.67 (6.7 mV) it stops at 2.22 -> 2.25. The narrower pair draws
# ~10 % less charge from the ML and swings ~10 % less junction on TAIL and X, and MD shrinks with it: -5 fJ at
# ff/-40/1.98 after extraction. Measured offset (tt, 10 runs, seed 1): 4.4 mV schematic, 5.6 mV extracted.
OFFSET_BUDGET_TOP = {"strongarm": 0.67}
WIRE_CP_FF = 1.5             # routing on a pre-amp output node, estimate before extraction
VD_TARGET = 0.25             # dynamic bias: Di end voltage wanted (the tail sizing's charge balance)
# Back-annotation: the wiring C that the extracted layout adds on each pre-amp output (mean of DIN/DIP from
# chimla.layout.cp_from_extraction at the sizes below). It replaces WIRE_CP_FF where recorded; tests/test_layout.py
# fails when the extraction drifts more than 15 % from it (then re-record it here and rerun `chimla size`).
CP_EXTRACTED_FF = {"dynbias": 2.50}
# Dynamic bias at VREF 0.8 V: the pair works in weak inversion and its current falls ~2.7x for every 50 mV the
# tail (VCAP) rises. Measured, M1 2.75/0.40 at Vg 0.8 V, Vd 1.5 V (ngspice, kit models), uA at VS = 0/0.05/0.10/0.15/0.20 V:
PAIR_I_UA = {"tt/27": (27.4, 13.1, 5.05, 1.64, 0.58), "ff/-40": (26.2, 10.6, 3.22, 0.85, 0.33),
             "ss/125": (29.0, 16.2, 7.79, 3.28, 1.33)}
# So Ctail is sized for the tail to end at VCAP_END, where ff/-40 still leaves ~2 uA per side, not at the
# quench point (VREF - Vth - body ~ 0.2 V, where it is 0.3 uA and the Di nodes stall above M10's threshold).
VCAP_END = 0.12
# Largest MIM side, measured limits: (1) the schematic at ss/125 C/1.62 V: a bigger Ctail keeps the pair on longer,
# it draws more charge from the ML than the compensators (trimmed at side 6.5) return -> nominal trip / kick
# +3.4 mV / 14.8 mV at side 6.5, +4.4 / 16.8 at 7.0, +5.0 / 18.6 at 7.5, and at side 8 the MC offset (30 runs,
# seed 1) is 11.5 mV, kick 20.2 mV, delay row inf; (2) the planted fault 'Ctail cut to a third' must still fail
# the noise row (tt: side 8 -> 44 fF leaves 114/252 strobes unresolved; side 9 -> 56 fF is not caught);
# (3) area (side 9.5 draws 120.4 um2).
# With the Di-enabled PMOS second stage (DB_SECOND below) limit (2) is the one that binds, and more tightly: the
# latch fires once Di are ~0.6 V below VDD, so a third of Ctail still decides, only late. Schematic, tt/27/1.8,
# +-0.1 mV, M3A 0.6/0.15: Ctail/3 of side 6.5 (3.75 um, 30 fF) and of 6.75 (3.9 um, 33 fF): no decision in the
# 5 ns evaluation (Di quench at ~1.1/1.2 V, M10 too weak to fire the latch) -> the noise row fails; of side 7
# (4.04 um, 35 fF): decides at 4.6 ns and the noise bench measures sigma 0.59 mV, a pass. Side 6.5 keeps ~4 fF
# between the fault and that edge.
MIM_SIDE_MAX = 6.5
# Late compensator width as a fraction of the pair width. Charge balance gives the start value
# (printed by `chimla size`); the ratio was then trimmed on the ±5 mV transient bench (docs/milestone1.md).
MD_RATIO = {"strongarm": 0.231, "doubletail": 0.836, "dynbias": 0.898}
MD_L = {"strongarm": 1.8, "doubletail": 0.5, "dynbias": 0.3}
# Late compensator: the StrongARM's and the double tail's pairs end in triode with the drains at ground and keep
# drawing charge after the decision. The StrongARM's MD on KD returns that share too; the double tail returns it
# with PMOS dummies on SP (DT_EXTRA below). The dynamic bias's pair quenches, so it needs none.
# StrongARM after extraction (docs/milestone1.md §"StrongARM after extraction"). Measured on the extracted
# cell at tt/27 °C/1.8 V: 218 fJ (ff/-40 °C/1.98 V ~261) against 200, trip point -11.8 mV. The switched wiring
# cost most of it (+96 fJ over the schematic), and the compensators' own nets most of that: DNB/DPB of the
# late compensator +27 fJ, CLKB +10 (+19 once re-routed), KD +16. So the StrongARM keeps one compensator net:
#  - no late compensator (MIP/MIN inverters, MDL): MD on KD also returns the late share;
#  - KD is CLK through one always-on NMOS, MKR (gate VDD), instead of the CLK->CLKB->KD inverters: no CLKB
#    net, no crowbar, and KD swings only to VDD - Vth; the MD channels vanish at KD ~ VREF - Vth anyway. The
#    RC of MKR's channel into MD's gate area times the return to the drains' fall;
#  - MD long and narrow: its channel charge scales with VREF - Vth like the pair's, its overlap charge with VDD.
# Schematic and layout now agree (the previous trim, MKR 0.42/1.0, MD 0.45/1.5, MDC 0.42/0.15, was made on the
# extracted cell and left the schematic at +9 mV trip at ss/125/1.62 and kick 20.5-21.6 mV). The extracted-only
# part of the trip was layout asymmetry, measured by ablating the PEX netlist (tt/27/1.8): the input band's one
# tap sat at the left, so M2's body reached VSS through ~4.8 kOhm of p-well against ~0.9 for M1 (-2.2 mV), and
# CLK, VDD coupled more to one of OUTP/OUTN and XN/XP (-2.5 mV more). The floorplan now gives mirrored taps and
# keeps VDD and CLK off the X/OUT wires (layout/floorplan.py); the residual schematic-to-extracted trip shift is
# -1 to -2 mV, from common-mode wiring C (KD, X and OUT), not from asymmetry. Then, trimmed on the SCHEMATIC and
# checked on the extracted cell (±5 mV transient, tt/27/1.8, ss/125/1.62, ff/-40/1.98):
#  - MDC dropped: at the CLK edge it overshot the ML at ff/-40/1.98 (it returns overlap charge ~ VDD);
#  - MKR short (0.42/0.45): with the long MKR, KD lagged the pair at ss/125/1.62 most (trip +8.5 mV there, +1.1
#    at ff); a faster KD makes the trip nearly corner-independent, and MD's area sets its level and the late kick;
#  - a narrower pair (OFFSET_BUDGET_TOP 0.66: 2.5/0.4) draws less charge, and a wider latch NMOS (0.75/0.15) pays
#    the offset back: the latch NMOS took ~half of sigma at 0.5/0.15.
# Periodic operation (issue 13; docs/strongarm_periodic.md). Every figure above was taken on one strobe from the
# DC operating point. At the 100 MHz strobe the pair recharged TAIL in reset only in weak inversion: 0.59 V before
# the first strobe after idle, 0.28 V before every later one (tt/27/1.8), so the kick went -14 -> +13 mV and the
# floating-ML trip point -1.6 -> -7.9 mV between the two. Now (measured on a 4-strobe bench, 10 ns period):
#  - MRT (pfet 0.42/0.15, gate CLK) sets TAIL to VDD in every reset: pair off, no static path, the pre-strobe
#    state identical in the first strobe and the steady state. Cost: Ctail*VDD^2 (+18 fJ at tt, +20 at ff), and
#    TAIL now falls by VDD at the edge, through the pair's gate-source overlap: trip +11/+12/+14 mV and kick
#    -27/-23/-31 mV (tt, ss/125/1.62, ff/-40/1.98) before the re-trim. Tried instead and measured: a diode NMOS
#    clamp on TAIL (0.42/0.15) leaves the pair to set TAIL in weak inversion again (0.42 V first, 0.28 V steady,
#    trip -4.1/-8.1 mV); a reset PMOS to INN (TAIL to VREF) cannot turn on hard enough with its body at VDD (0.80 V
#    first, 0.36 V steady, trip +0.7/-5.5 mV) and would load VREF;
#  - MDC back (0.55/0.15 on CLK): it returns overlap charge ~ VDD at the CLK edge, where the TAIL edge now draws it;
#  - MKS (nfet 1.0/0.15, gate TAIL) holds KD low until TAIL has fallen: with KD free, MD's channel (a ~8 fF
#    capacitor to KD) returned its charge ahead of the pair at ff/-40/1.98 (+19.5 mV peak 30 ps after the edge);
#    TAIL is VDD in reset, so MKS also resets KD;
#  - MKR 0.42/0.4 and MD 0.57/1.8 (ratio 0.228) set the level: schematic trip -1.9/+1.1/+0.3 mV, kick
#    12.4/14.5/16.7 mV (one strobe from the reset state, +-5 mV, floating 50 fF ML).
#  - after extraction (TAIL 4.95 fF of wiring, KD 3.7) the ff/-40/1.98 energy was 228 fJ and the kick 21.6 mV.
#    TAIL and KD swing in antiphase (TAIL falls as KD rises, and back in reset), so their 0.86 fF of coupling
#    cost twice its C*V^2; the floorplan now keeps TAIL quiet (KD 3.7 -> 2.4 fF, TAIL-KD 0.47 fF; 228 -> 215 fJ).
#    Then less clocked and reset load: M3 2.0 -> 1.5 (-5 fJ at ff, ss CLK-Q +0.1 ns), MR 0.5 -> 0.42 (-2), MKS
#    0.55 -> 0.42 (-2 on TAIL), MDC 0.55 -> 0.42; its early share moved to MD (0.57 -> 0.62, ratio 0.248), and
#    MKR 0.4 -> 0.5 long so KD (hence MD's return) lags the TAIL edge a little more: the ff early spike at the
#    CLK edge +21.6 -> +19.5 mV (extracted ff 205.7 fJ). Then the pair at 2.25 (offset budget 0.67), MD with it
#    (0.52/1.8, ratio 0.231) and M3 1.35: extracted trip -1.3/-1.3/+1.3 mV, kick 16.1/13.4/19.0 mV, energy
#    173/148/199 fJ (tt, ss/125/1.62, ff/-40/1.98; docs/strongarm_periodic.md).
STRONGARM = {"MKR": dev(0.42, 0.5), "MLN": dev(0.75, 0.15), "MRT": dev(0.42, 0.15), "MKS": dev(0.42, 0.15),
             "MDC": dev(0.42, 0.15)}
STRONGARM_DROP = ("MCKP", "MCKN")
# Second-stage devices M10/M11 (double tails). Double tail: NMOS holding the outputs low until Di fall and resetting
# them; its Di-gated PMOS into the latch sources are M6/M7 (DT_EXTRA), and M10/M11 are small: a +10 mV gate offset
# on M10 moves the trip by less than the bisection step (0.2 mV) at ss/125/1.62, on M6 by +0.98 mV. Dynamic bias:
# PMOS that Di turn on, each feeding one latch PMOS source (see DB_SECOND).
M10 = {"doubletail": dev(0.42, 0.2), "dynbias": dev(1.2, 0.15)}
# Dynamic bias second stage (templates/dynbias.spice.j2). Its pre-amp leaves Di part-way (VD1/VD2, the paper's
# quench), and extraction adds ~70 % to the Di capacitance, so Di stalled at 0.6-0.8 V: with Di-gated NMOS
# holding the outputs low (the double tail's M10/M11) that stall was a crowbar against the latch PMOS for the rest
# of evaluation (~70 fJ at ff/-40 °C/1.98 V, docs/dynbias_extracted.md) and the slow release was the delay. Now:
#  - M10/M11 are PMOS gated by DIN/DIP, each feeding one latch PMOS source (SPP/SPN): they enable the latch once
#    Di is |Vtp| below VDD, and nothing holds against the latch when Di stops part-way;
#  - M12/M13 reset the outputs low on CLKB (the paper's "M12 & M13 reset the latch"); no CLKB latch tail (MT2);
#  - M10 1.5/0.15: short pfets have the lowest |Vth| (W=1 at Vsg 0.7 V: 3.3 uA at L=0.15, 0.1 uA at L=0.25), so
#    the latch fires ~0.6 V below VDD; the width sets where a third of Ctail leaves the latch (see MIM_SIDE_MAX):
#    at 1.0 the Ctail/3 schematic still decided at 4.8 ns, at 1.5 it stays undecided (tt/27/1.8, +-0.1 mV);
#  - KD from CLK through the always-on MKR, as in the StrongARM: no CLKB->KD inverter, CLKB drives only M3B,
#    M12, M13, so its inverter is minimum size. Measured on the extracted cell: -15 to -20 fJ per decision.
#    MKR was long (0.42/0.6; 0.35 since issue 13, below): KD's edge then lagged CLK's, and the MD/MDC return no longer overshoots the ML at the CLK
#    edge after extraction (kick 21.9 -> 19.3 mV at ff/-40/1.98 against MKR 0.42/0.3); MD (0.95/0.3) trimmed on
#    the +-5 mV transient: trip +1/+5/-3 mV, kick 14/14/16 mV (tt, ss/125/1.62, ff/-40/1.98; schematic, floating
#    50 fF ML).
# Periodic operation (issue 13; docs/dynbias_periodic.md). At the 100 MHz strobe TAIL floated in reset and the
# pair recharged it in weak inversion only: 0.59 V before the first strobe after idle, 0.29 V before every later
# one (tt/27/1.8); the floating-ML trip point went +0.5 -> -5.2 mV (tt) and -3.4 -> -8.1 mV (ff/-40/1.98) between
# the two (schematic; extracted -3.2 -> -9.3 and -7.3 -> -12.2 mV). Now (3-9 strobes at 10 ns, the bench harness):
#  - MRT (pfet 0.42/0.15, gate CLK) sets TAIL to VDD in every reset: pair off, no static path (Di are held at VDD
#    by M4/M5), first strobe and steady state identical. A tail tied to VSS in reset would leave the pair on
#    against M4/M5 (~27 uA a side for 5 ns); an NMOS to VDD on CLKB (0.42/0.15) stops in weak inversion again
#    (TAIL 1.35 V first, 1.09 V steady, trip +6.9/+4.8 mV); VREF (INN) is a shared line and is not used.
#  - Cost of MRT alone: at the edge TAIL's charge (~4 fF x VDD) went through M3A onto CTAIL, VCAP started ~50 mV
#    higher and the weak-inversion pair (2.7x less current per 50 mV of tail) slowed: CLK-Q 2.4/1.6/3.4 ns, trip
#    +10/+11/+9 mV (tt, ss/125/1.62, ff/-40/1.98). So M3B is wider (1.2/0.15, two fingers) and MCKN long
#    (0.42/1.0): CLKB falls over ~0.3 ns, M3A and M3B both conduct meanwhile and TAIL's charge goes to VSS; the
#    pair starts on a grounded tail for that time (a strong-inversion start, which MD's larger share returns);
#  - MDC dropped and MD 2.6/0.3 (ratio 0.945) on a faster KD (MKR 0.42/0.35): MDC returned its overlap charge at
#    the CLK edge, ahead of TAIL's fall, and set the kick peak (schematic ff 18.9 mV, extracted 22.7); without it
#    the schematic trip is -0.3/+1.7/-1.9 mV, kick 12.2/7.3/17.5 mV, CLK-Q <= 1.28 ns (first = steady). MD +0.1 um
#    moves the trip ~-1.3 mV at every corner; a shorter MKR narrows the ss-to-ff spread (0.45: 4.9 mV, 0.35: 3.5)
#    and raises the ff kick. An NMOS holding KD low until TAIL falls (MKS, as the StrongARM's) cut the kick to
#    10/7/13 mV but after extraction, where TAIL falls late on its wiring, it spread the trip to -4.2/-2.3/+9.5 mV.
#  - Round 2 (the planted fault Ctail/3 must fail the noise row): with MCKN 0.42/1.0 the M3A/M3B overlap ran the pair
#    on a grounded tail for ~0.3 ns, ~1 V of Di swing independent of Ctail, and Ctail/3 decided (2.7 ns, sigma
#    0.47 mV). MCKN 0.42/0.6 keeps the overlap to TAIL's charge; M10 1.2/0.15 (its gate loads Di less; 1.0 or a
#    longer MCKN let the fault decide again at 4.5-4.8 ns); MD 2.47 (ratio 0.898). The SPP/SPN equalizer MEQ1/MEQ2
#    (below) starts the latch from ~0.63 V every strobe, which is faster and made the fault decide at MCKN 0.7
#    (3.9 ns): hence 0.6. Schematic trip +0.3/+2.1/-0.9 mV, CLK-Q 1.38/1.27/1.48 ns, Ctail/3 undecided.
#  - MEQ1/MEQ2 (nfet 0.42/0.15 each, in series SPP-SPX-SPN, gates CLKB): equalize SPP/SPN in reset. Floating,
#    the losing side's SP still moved 6-10 mV a strobe after 9 strobes at +100 mV (extracted tt); equalized, every
#    sweep case settles in 5 strobes (0.01 mV) and SP starts at 0.64 V whatever the last decision.
#  - (Round 1) SPP/SPN still float in reset (0.37 V first, 0.60 V steady at tt): NMOS resets to VSS on CLKB (0.42/0.15)
#    made first and steady identical, moved the trip +0.6 mV and CLK-Q 50-120 ps shorter on the schematic, but
#    after extraction (with MCKN 0.42/0.8, MD 2.55) the latch, now starting from SP = 0 behind a pre-amp that
#    leaves Di high, decided on leakage and wiring: trip -7.7/-6.9/-34.7 mV, 206 fJ at tt. Their float moves the
#    trip < 0.2 mV and CLK-Q 10-17 ps between the strobes: not kept (but see docs/dynbias_periodic.md: after
#    extraction SPN drifts 6.5 mV a strobe at +100 mV). KD is CLK through MKR, i.e. 0 V in every reset.
DB_SECOND = {"M12": dev(0.42, 0.15), "M4": dev(0.42, 0.15), "MKR": dev(0.42, 0.35),
             "MCKP": dev(0.42, 0.15), "MCKN": dev(0.42, 0.6), "MRT": dev(0.42, 0.15),
             "MEQ": dev(0.42, 0.15)}
DB_DROP = ("MDC",)
# Double tail, earlier session (issue: offset 12.7 mV and noise 1.14 mV at ss/125 °C/1.62 V): the cause was the
# latch PMOS pair MLP steering the current of a weak latch tail at low overdrive (SP sagging to ~1.0 V), its
# mismatch reaching the input through a gain of ~1.9; MT2 was made a switch (1.0/0.15) fed by a CLKB inverter.
# That tail's crowbar through M10/M11 and its clock wiring then cost most of the extracted energy (below).
DT_OVERRIDE = {"MLP": dev(0.42, 0.15), "M3": dev(1.0, 0.15), "M4": dev(0.42, 0.15)}
# Double tail after extraction (docs/doubletail_extracted.md). h-dt3 dropped the KD inverter (KD is CLK through
# the always-on MKR 0.42/0.6, as in the StrongARM; at 0.42/0.45 the extracted kick at ff/-40/1.98 reaches 21 mV) and
# the DNB/DPB late compensator (PMOS dummies MDP on the latch sources instead). h-dt4 then measured where the energy
# went, per supply branch (0 V ammeters, schematic, ff/-40/1.98, +5 mV): of 169 fJ, the weak clocked latch tail MT2
# drew 57 (its crowbar MT2 -> SP -> latch PMOS -> M10/M11 lasts until Di fall below Vthn), M4/M5 52 (Di), M6/M7 23,
# KD 20; after extraction the Di wiring stretched that crowbar (Di wiring 10.6 fJ per fF against 3.9 for C*VDD^2).
# So the second stage now has no clocked tail at all:
#  - each latch PMOS source has its own Di-gated PMOS (M6: DIN -> SPP, M7: DIP -> SPN; the latch's split_sp form,
#    as the dynamic bias draws it); M10/M11 still hold the outputs low until their Di fall, and reset them. The
#    side whose Di falls first lifts its own latch PMOS source first: the Di difference becomes a current
#    difference into the outputs at full PMOS overdrive, which the common SP of h-dt3 (one supply, steered by the
#    latch PMOS at low overdrive) could not do without MT2 (11-28 mV at ss there). Schematic, 20 runs seed 1,
#    ss/125/1.62: 7.5 mV; energy 139/118/173 -> 93/84/106 fJ (tt/ss/ff, +-5 mV) at the h-dt3 pre-amp, M10 0.6/0.25;
#  - no MT2, no CLKB inverter (MCKP/MCKN): no CLKB net, and CLK reaches M3, M4/M5 and MKR only;
#  - M6 1.0/0.15 and M10 0.42/0.2 (schematic ss delay 1.14 -> 1.01 ns: M10 holds less, M6 drives more);
#  - M3 0.7/0.2 (was 0.42/0.25): the extracted ss delay needs the faster pre-amp (1.71 -> 1.40 ns on the floorplan
#    of floorplan.py); it pulls the trip point positive, which MD 1.5/0.5 (ratio 0.545) returns. The VCM condition
#    still holds: noise at tt 0.47/0.49/0.76 mV at VCM 0.7/0.85/1.0 V (0.78 mV at 1.0 V with h-dt3's 0.42/0.25);
#  - MDP (1.0/0.8) stays the late compensator, one on each latch source: SPP/SPN reach INP + |Vthp| as the pair's
#    drains reach ground.
# Periodic operation (issue 13; docs/doubletail_periodic.md). At the 100 MHz strobe TAIL floated in reset (the
# pair recharged it in weak inversion: 0.594 V before the first strobe after idle, 0.289 V before every later one,
# tt/27/1.8) and so did SPP/SPN, where the late compensator MDP sits (0.386 / 0.655 V, discharged through the
# latch PMOS into the reset outputs): nominal floating-ML trip +0.4 mV on the first strobe, -6.1 mV in steady state.
# Now (4-strobe bench, 10 ns period, schematic):
#  - MRT (pfet 0.42/0.15, gate CLK) sets TAIL to VDD in every reset: the pair off, no static path (Di are at VDD
#    through M4/M5); TAIL's 1.8 V fall at the edge then pulls the ML down through the pair's source overlap:
#    trip +12.7..+14 mV at every corner before the re-trim;
#  - MSR1/MSR2 (nfet 0.42/0.15, gate TAIL) hold SPP/SPN at VSS in reset and let go as TAIL falls, before M6/M7
#    turn on (no crowbar); a Di-gated reset NMOS (0.42/1.0) instead fought M6/M7 while Di fell: +30 fJ, +0.25 ns;
#  - MKS (nfet 0.84/0.15 in total, gate TAIL) holds KD low until TAIL falls (and in reset): with KD free, MD's
#    channel returned its charge ~40 ps ahead of TAIL's fall (+21 mV kick peak at ff/-40/1.98); at 0.42 wide MKR
#    still lifted KD by ~0.1 V through the edge (extracted ff kick 21.1 mV, 17.7 at 0.84);
#  - MD 2.4/0.5 (ratio 0.873) on KD returns the edge charge with TAIL's fall: an MDC on CLK returned it ~40 ps
#    ahead of it (+20 mV kick at tt, 25 at ff for the trim that centred the trip); MKR 0.42/0.3 (was 0.6): with the
#    slower KD the trip at ss/125/1.62 sat 4 mV above tt and ff;
#  - M3 1.0/0.15 (was 0.7/0.2): TAIL now falls by VDD before the pair conducts; the faster tail brings the extracted
#    CLK-Q at ss/125/1.62 from 1.56 to 1.36 ns.
# Nominal trip (4-strobe bench, first = steady): schematic -1.25/+1.75/-1.75 mV, extracted -1.25/-0.75/-1.25 mV;
# kick 9.5/11.4/12.3 and 14.7/11.7/17.7 mV (tt, ss/125/1.62, ff/-40/1.98). Extracted energy 251/213/295 fJ: over.
# Round 2 (energy; docs/doubletail_periodic.md):
#  - MSR dropped: with MKS and the wider MD the trip no longer follows SPP/SPN's reset level (floating again,
#    0.36-0.40 V before the first strobe, 0.58-0.73 V in steady state: first and steady trip within 0.5 mV, one
#    bisection step); SPP/SPN swing from there, not from 0 (-11 fJ schematic at ff), and TAIL loses two gates;
#  - MKS as two mirrored 0.42/0.15 halves beside the latch (MSR's old slots), not one 2-finger device at the far
#    right of the latch band: TAIL wiring 7.6 -> 5.1 fF; extracted 251/213/295 -> 230/195/271 fJ;
#  - M6 0.7/0.15 with MDP 0.7/0.6 (equal widths, so MDP shares M6's SPP drain diffusion; at MDP 0.42 next to M6
#    1.0 the band lost that sharing and the cell grew to 126-133 um2), MD 2.3/0.5 (ratio 0.836) and MKR 0.42/0.25
#    re-centre the trip (MKR 0.3 left ss/125/1.62 at +3.75..+4.75 mV on the schematic): extracted 217/185/255 fJ,
#    trip -0.75/+1.25/-0.75 mV schematic, -2.25/-2.25/-1.25 extracted, kick <= 18.8 mV, CLK-Q <= 1.44 ns, 100.8 um2.
DT_DROP = ("MDC", "MCKP", "MCKN")
# Round 3 (docs/doubletail_periodic.md): MSR1/MSR2 back (nfet 0.42/0.15, gate TAIL). Floating, SPP/SPN of a side
# whose M6 never turns on (one-mismatch ML at ~0.27 V) decayed through the latch PMOS in weak inversion by 2.5 mV
# per strobe after 9 strobes: the margin bench never settled; the late compensator MDP's timing needs them defined.
DT_EXTRA = {"MKR": dev(0.42, 0.25), "M6": dev(0.7, 0.15), "MDP": dev(0.7, 0.6), "MRT": dev(0.42, 0.15),
            "MKS": dev(0.42, 0.15), "MSR": dev(0.42, 0.15)}


@dataclass
class Report:
    lines: list = field(default_factory=list)
    checks: dict = field(default_factory=dict)      # spec row -> (hand value, passes)
    cp_device_ff: float = math.nan                  # Cp without wiring: what the extraction's wiring C adds to

    def say(self, text=""):
        self.lines.append(text)


def geometry(w, l):
    m = tech()["mismatch"]
    f = lambda c, x: c[0] * c[1] / x + c[2]
    return f(m["geom_l"], l) * f(m["geom_w"], w) * f(m["geom_wl"], w * l)


def pair_sigma_mv(w, l, avt):
    return math.sqrt(2) * avt / math.sqrt(w * l) * geometry(w, l)


def size(topology: str, spec: Spec) -> tuple[dict, Report]:
    check_topology(topology)
    t = tech()
    c = spec.conditions
    r = Report()
    vdd, vref = float(c["vdd_v"]), float(c["vref_v"])
    cml = float(c["c_ml_f"]) * 1e15
    cox, cov = t["oxide"]["cox_ff_um2"], t["overlap"]["cov_ff_um"]
    cj, cjsw, ext = t["junction"]["cj_ff_um2"], t["junction"]["cjsw_ff_um"], t["junction"]["diff_ext_um"]
    vthn, kn = t["threshold"]["vthn"], t["threshold"]["kn_ua_v2"]
    avt = t["mismatch"]["avt_n_mv_um"]
    kT = t["physics"]["kT_27c_j"]
    rows = spec.rows
    d = {k: dict(v) for k, v in SHARED.items()}
    if topology == "doubletail":
        d.update({k: dict(v) for k, v in DT_OVERRIDE.items() if k in SHARED})
        d.update({k: dict(v) for k, v in DT_EXTRA.items()})
        for k in DT_DROP:
            del d[k]
    if topology == "strongarm":
        d.update({k: dict(v) for k, v in STRONGARM.items()})
        for k in STRONGARM_DROP:
            del d[k]
    if topology == "dynbias":
        d.update({k: dict(v) for k, v in DB_SECOND.items()})
        for k in DB_DROP:
            del d[k]

    r.say(f"== chimla size: {topology}  (VDD {vdd} V, VREF {vref} V, ML {cml:g} fF, "
          f"{float(c['f_strobe_hz']) / 1e6:g} MHz strobe)")

    # 1. Input pair from the offset budget.
    share = OFFSET_BUDGET_TOP.get(topology, OFFSET_BUDGET)
    budget = share * rows["offset"].limit
    r.say(f"-- 1. input pair (offset budget {share:g} x {rows['offset'].limit:g} mV = {budget:.2f} mV)")
    r.say(f"   sigma_pair = sqrt(2) * AVT / sqrt(W*L) * geom(W,L),  AVT = {avt} mV*um (kit nfet_01v8)")
    w = 0.42
    while pair_sigma_mv(w, PAIR_L, avt) > budget:
        w = round(w + 0.05, 2)
    w_first = w
    w = math.ceil(w * 4) / 4           # quarter-micron steps keep the layout on grid
    sp = pair_sigma_mv(w, PAIR_L, avt)
    # said as it is done: the search runs on 0.05 um steps from 0.42 and then rounds up, so the W it gives can be
    # a quarter micron above the smallest on-grid W that would meet the budget (the StrongARM's 2.5 vs 2.25 at 0.66)
    r.say(f"   L = {PAIR_L} um chosen; W from 0.42 um in 0.05 um steps to the first meeting the budget, {w_first} um "
          f"({pair_sigma_mv(w_first, PAIR_L, avt):.2f} mV), rounded up to the 0.25 um grid: W = {w} um")
    r.say(f"   geom({w},{PAIR_L}) = {geometry(w, PAIR_L):.3f};  sigma_pair = 1.414 * {avt} / sqrt({w * PAIR_L:.3f})"
          f" * {geometry(w, PAIR_L):.3f} = {sp:.2f} mV")
    d["M1"] = dev(w, PAIR_L)

    # 2. Pre-amp output capacitance Cp (Di for the double tails, X for StrongARM).
    vov = vref - vthn - 0.05           # 50 mV of body effect with the source near 0.1 V
    i_pair = kn / 2 * (w / PAIR_L) * vov ** 2       # µA, per device at the start of evaluation
    cdb = lambda wd: cj * wd * ext + cjsw * (2 * ext + wd)
    cg = lambda dd: cox * dd["w"] * dd["l"] + 2 * cov * dd["w"]
    if topology == "strongarm":
        # tail switch wide (1.35, was 2.0): the pair's sources reach ground sooner, which the extracted cell's delay needs
        # (ss/125/1.62: the noise bench's 1.5 ns window left 9 % of strobes unresolved at 1.0/0.15)
        # 1.35 since the periodic re-trim: 2.0 cost ~6 fJ at ff after extraction; 1.35 keeps the extracted
        # CLK-Q at ss/125/1.62 at 1.22 ns (1.25 with the 2.5 pair gave 1.43 ns)
        d["M3"] = dev(1.35, 0.15)
        d["MR"] = dev(0.42, 0.15)
        terms = [(f"Cdb(M1 W={w})", cdb(w)), ("Cgd(M1)", cov * w), (f"Cdb(MR W={d['MR']['w']})", cdb(d["MR"]["w"])),
                 ("Cgd(MR)", cov * d["MR"]["w"]), (f"Cdb(MLN W={d['MLN']['w']})", cdb(d["MLN"]["w"])),
                 ("wire", WIRE_CP_FF)]
        cp = cdb(w) + cov * w + cdb(d["MR"]["w"]) + cov * d["MR"]["w"] + cdb(d["MLN"]["w"]) + WIRE_CP_FF
        r.say(f"-- 2. Cp at X = Cdb(M1) + Cgd(M1) + Cdb(MR) + Cgd(MR) + Cs(latch N) + wire")
    else:
        if topology == "doubletail":
            d["M4"] = dict(DT_OVERRIDE["M4"])
        d["M10"] = dict(M10[topology])
        wire = CP_EXTRACTED_FF.get(topology, WIRE_CP_FF)
        cp = cdb(w) + cov * w + cdb(d["M4"]["w"]) + cov * d["M4"]["w"] + cg(d["M10"]) + wire
        terms = [(f"Cdb(M1 W={w})", cdb(w)), ("Cgd(M1)", cov * w), (f"Cdb(M4 W={d['M4']['w']})", cdb(d["M4"]["w"])),
                 ("Cgd(M4)", cov * d["M4"]["w"]), (f"Cg(M10 {d['M10']['w']}/{d['M10']['l']})", cg(d["M10"]))]
        if "M6" in d:
            cp += cg(d["M6"])
            terms.append((f"Cg(M6 {d['M6']['w']}/{d['M6']['l']})", cg(d["M6"])))
        terms.append(("wire", wire))
        r.say(f"-- 2. Cp at Di = Cdb(M1) + Cgd(M1) + Cdb(M4) + Cgd(M4) + Cg(M10)" + (" + Cg(M6)" if "M6" in d else "")
              + " + wire")
    wire = CP_EXTRACTED_FF.get(topology, WIRE_CP_FF)
    how = "back-annotated from the extracted layout" if topology in CP_EXTRACTED_FF else "estimate before extraction"
    r.say(f"   junction {cj} fF/um2 + {cjsw} fF/um, overlap {cov} fF/um, Cox {cox} fF/um2, wire {wire} fF ({how})")
    r.say(f"   Cdb = Cj*W*{ext} + Cjsw*(2*{ext} + W) (drain {ext} um long), Cgd = Cov*W, Cg = Cox*W*L + 2*Cov*W:")
    r.say("   " + " + ".join(f"{name} {v:.3f}" for name, v in terms))
    r.say(f"   Cp = {cp:.2f} fF")
    r.cp_device_ff = cp - (WIRE_CP_FF if topology == "strongarm" else wire)

    # 3. Tail.
    gain = None
    if topology == "doubletail":
        d["M3"] = dict(DT_OVERRIDE["M3"])
    if topology == "dynbias":
        # tail switch narrow: at 1.0 its channel charge and the pair's first strong-inversion burst set the
        # ML trip apart across corners (+1.7/+5.2/-2.8 mV at tt, ss/125/1.62, ff/-40/1.98, floating ML: +5 mV at ss
        # was a wrong decision in the delay row); at 0.6: +1.3/+3.8/-2.8 (0.42: +0.8/+2.8/-2.8, but the extracted
        # kick at ff rose to 21.5 mV)
        d["M3A"] = dev(0.6, 0.15)
        d["M3B"] = dev(1.2, 0.15, 2)    # with MCKN long it also takes TAIL's reset charge (DB_SECOND); two 0.6 fingers keep its band 2 rows high
        vq = vref - vthn - 0.1           # second quenching point: VS = VCM - Vth(body)
        ctail_q = cp * (2 * vdd - 2 * VD_TARGET) / vq
        ctail = cp * (2 * vdd - 2 * VD_TARGET) / VCAP_END
        ca, dw = t["mim"]["ca_ff_um2"], t["mim"]["dw_um"]
        want = max(t["rules"]["mim_min"], math.ceil((math.sqrt(ctail / ca) - dw) * 2) / 2)
        side = min(want, MIM_SIDE_MAX)
        c_real = ca * (side + dw) ** 2
        gain = 2 * c_real / cp
        d["CTAIL"] = {"w": side, "l": side}
        r.say(f"-- 3. Ctail: charge balance Ctail*Vq = Cp*(2*VDD - VD1 - VD2), VD1 = VD2 = {VD_TARGET} V wanted;")
        r.say(f"   at the quench point Vq = VREF - Vth - 0.1 (body) = {vq:.2f} V it would be {ctail_q:.1f} fF, but there the")
        r.say(f"   weak-inversion pair has stalled (I(M1) at ff/-40, VS = 0/0.1/0.2 V: "
              f"{PAIR_I_UA['ff/-40'][0]}/{PAIR_I_UA['ff/-40'][2]}/{PAIR_I_UA['ff/-40'][4]} uA, measured): the tail is")
        r.say(f"   sized to end at VCAP = {VCAP_END} V: Ctail = {cp:.2f}*{2 * vdd - 2 * VD_TARGET:.2f}/{VCAP_END} = {ctail:.1f} fF")
        r.say(f"   MIM {ca} fF/um2: side = sqrt({ctail:.1f}/{ca}) - {dw} -> {want} um (0.5 um steps)"
              + (f", capped at {MIM_SIDE_MAX} um (the planted fault Ctail/3 must still fail the noise row, see MIM_SIDE_MAX)" if want > MIM_SIDE_MAX else "")
              + f" = {c_real:.1f} fF")
        r.say(f"   gain 2*Ctail/Cp = 2*{c_real:.1f}/{cp:.2f} = {gain:.1f}")

    # 4. Kickback: pair charge drawn from the ML and the compensators that return it.
    q_pair = cox * w * PAIR_L * vov + cov * w * vdd          # saturation, drains on their way down
    # StrongARM: TAIL is reset to VDD (MRT), so the source overlap swings VDD too, at the CLK edge
    q_tail = cov * w * vdd if "MRT" in d else 0.0
    q_pair += q_tail
    if topology == "dynbias":
        q_end = cov * w * (vdd - VD_TARGET)                     # quenched: channel gone, Miller charge stays
        end_how = f"quenched pair keeps Cov*W*(VDD-VD) = {q_end:.2f} fC"
    else:
        q_end = cox * w * PAIR_L * (vref - vthn) + cov * w * vdd + q_tail  # drains and tail at 0: triode
        end_how = (f"triode pair at the end holds Cox*W*L*(VREF-Vth) + Cov*W*VDD{' + TAIL' if q_tail else ''}"
                   f" = {q_end:.2f} fC")
    md_w = max(t["rules"]["w_min"], round(MD_RATIO[topology] * w, 2))
    d["MD"] = dev(md_w, MD_L[topology])
    q_md = cox * md_w * MD_L[topology] * (vref - vthn) + 2 * cov * md_w * vdd
    q_mdc = (cox * d["MDC"]["w"] * d["MDC"]["l"] * (vref - vthn) + 2 * cov * d["MDC"]["w"] * vdd) if "MDC" in d else 0.0
    q_mdl = 0.0
    if "MDP" in d:
        # PMOS dummies on SP: channel under a gate at VREF once SP passes VREF + |Vthp|, plus the overlap of that swing
        vthp = t["threshold"]["vthp"]
        q_mdl = (cox * d["MDP"]["w"] * d["MDP"]["l"] + 2 * cov * d["MDP"]["w"]) * (vdd - vref - vthp)
    w_bal = (q_end - q_mdc - q_mdl) / (cox * MD_L[topology] * (vref - vthn) + 2 * cov * vdd)
    c_in = cml + cg(d["M1"])
    kick_raw = max(q_pair, q_end) / c_in * 1e3
    kick_res = max(abs(q_end - q_md - q_mdc - q_mdl), abs(q_pair - q_md - q_mdc)) / c_in * 1e3
    r.say(f"-- 4. kickback on a floating {cml:g} fF ML")
    if q_tail:
        r.say(f"   TAIL reset to VDD: its fall adds the source overlap Cov*W*VDD = {cov}*{w}*{vdd} = {q_tail:.2f} fC"
              f" ({q_tail / (cml + cg(d['M1'])) * 1e3:.1f} mV) at the CLK edge, which "
              + ("MDC on CLK and MD return" if "MDC" in d else "MD returns"))
    r.say(f"   pair charge Q = Cox*W*L*Vov + Cov*W*VDD{' + TAIL' if q_tail else ''} = {cox}*{w}*{PAIR_L}*{vov:.2f} + "
          f"{cov}*{w}*{vdd}{f' + {q_tail:.2f}' if q_tail else ''} = {q_pair:.2f} fC;"
          f" {end_how}  -> {kick_raw:.1f} mV uncompensated")
    r.say((f"   MDC on CLK returns {q_mdc:.2f} fC; " if "MDC" in d else "   ") + f"MD on KD (W={md_w}, L={MD_L[topology]}) returns {q_md:.2f} fC"
          + (f"; MDP on SP (W={d['MDP']['w']}, L={d['MDP']['l']}) returns (Cox*W*L + 2*Cov*W)*(VDD-VREF-|Vthp|)"
             f" = {q_mdl:.2f} fC late" if q_mdl else ""))
    r.say(f"   charge-balance width for MD = {w_bal:.2f} um; trimmed ratio {MD_RATIO[topology]} x W = {md_w} um")
    r.say(f"   worst static residual {kick_res:.1f} mV (the compensators' timing adds to the peak: see the bench)")

    # 5. Offset of the whole SA: pair plus the next stage referred through the pre-amp gain.
    gm_id = min(2 / vov, 1 / (1.4 * 0.0259))
    c_out = float(c["c_load_f"]) * 1e15 + cg(d["MLN"]) + cg(d["MLP"]) + 2 * cdb(0.75)
    if topology == "strongarm":
        # the latch NMOS conduct only once X has fallen by Vth; the pair keeps integrating until the outputs
        # have fallen VDD/2 as well, so the gain counts both swings, the second through Cout/Cp
        a_pre = gm_id * (vthn + (1 + c_out / cp) * vdd / 2) / 2
    else:
        a_pre = gain if gain else (vdd - vthn) * gm_id / 2
    second = {"strongarm": "MLN", "doubletail": "M6"}.get(topology, "M10")
    # double tail: M6/M7, dynamic bias: M10/M11 are pfets (the Di-enabled latch supplies)
    s_latch = pair_sigma_mv(d[second]["w"], d[second]["l"],
                            avt if topology == "strongarm" else t["mismatch"]["avt_p_mv_um"])
    s_tot = math.hypot(sp, s_latch / a_pre)
    if topology == "strongarm":
        how = f"(gm/Id)*(Vth + (1+Cout/Cp)*VDD/2)/2 = {gm_id:.1f}*({vthn} + {1 + c_out / cp:.2f}*{vdd / 2})/2 = {a_pre:.1f}"
    elif gain:
        how = f"2*Ctail/Cp = {a_pre:.1f}"
    else:
        how = f"(VDD-Vth)*(gm/Id)/2 = {vdd - vthn:.1f}*{gm_id:.1f}/2 = {a_pre:.1f}"
    r.say(f"-- 5. offset: pre-amp integration gain A = {how}")
    r.say(f"   next stage ({second}, {d[second]['w']}/{d[second]['l']}) pair sigma {s_latch:.2f} mV; total = "
          f"sqrt({sp:.2f}^2 + ({s_latch:.2f}/{a_pre:.1f})^2) = {s_tot:.2f} mV")
    r.checks["offset"] = s_tot

    # 6. Noise: integrating pre-amp, sigma^2 = 2kT*gamma / (Cp * (VDD - Vth) * gm/Id) plus reset kT/C.
    gamma = 1.0
    cint = cp if topology != "strongarm" else cp + cg(d["MLN"])
    s_int = math.sqrt(2 * kT * gamma / (cint * 1e-15 * (vdd - vthn) * gm_id)) * 1e3
    s_ktc = math.sqrt(kT / (cp * 1e-15)) * 1e3 / max(a_pre, 1.0)
    s_n = math.hypot(s_int, s_ktc)
    r.say(f"-- 6. noise: gm/Id = min(2/Vov, 1/(n*UT)) = {gm_id:.1f} /V; integration: sqrt(2kT*{gamma}/(Cp*{vdd - vthn:.1f}*gm/Id))"
          f" = {s_int:.3f} mV; reset kT/Cp / gain = {s_ktc:.3f} mV; total {s_n:.3f} mV rms")
    r.checks["noise"] = s_n

    # 7. Delay: pre-amp integration to the latch threshold, then regeneration.
    t_pre = cp * 1e-15 * (vdd - vthn) / (i_pair * 1e-6)
    gm_latch = 2 * (kn / 2 * d["MLN"]["w"] / d["MLN"]["l"] * 0.4 ** 2) / 0.4 * 1e-6 * 1.6   # N + P in parallel
    tau = c_out * 1e-15 / gm_latch
    dv_latch = max(float(c["dvin_delay_v"]) * max(a_pre, 1.0), 1e-4)
    t_q = t_pre + tau * math.log(vdd / 2 / dv_latch)
    r.say(f"-- 7. delay: I(M1) = kn/2*W/L*Vov^2 = {i_pair:.1f} uA; t_pre = Cp*(VDD-Vth)/I = {t_pre * 1e12:.0f} ps;"
          f" tau = Cout/gm = {c_out:.1f} fF/{gm_latch * 1e6:.0f} uS = {tau * 1e12:.1f} ps;"
          f" t = t_pre + tau*ln(VDD/2 / ({a_pre:.1f}*{float(c['dvin_delay_v']) * 1e3:g} mV)) = {t_q * 1e9:.2f} ns")
    r.checks["delay"] = t_q * 1e9

    # 8. Energy per decision.
    c_clk = sum(cg(d[k]) for k in d if k in ("M3", "M3A", "MR", "M4", "MCKP", "MCKN", "MRT")) \
        + (2 * cg(d["MR"]) if "MR" in d else 0) + (2 * cov * d["MDC"]["w"] * 2 if "MDC" in d else 0)
    e_clk = c_clk * vdd ** 2
    e_latch = (c_out + 1.0) * vdd ** 2
    if topology == "strongarm":
        e_pre = 2 * cp * vdd ** 2
        r.say(f"-- 8. energy: X nodes 2*Cp*VDD^2 = {e_pre:.1f} fJ")
    elif topology == "doubletail":
        e_pre = 2 * cp * vdd ** 2
        r.say(f"-- 8. energy: pre-amp 2*Cp*VDD^2 = 2*{cp:.2f}*{vdd}^2 = {e_pre:.1f} fJ")
    else:
        e_pre = 2 * cp * vdd ** 2 - vdd * cp * (2 * VD_TARGET)
        r.say(f"-- 8. energy: pre-amp 2*Cp*VDD^2 - VDD*Cp*(VD1+VD2) = {2 * cp * vdd ** 2:.1f} - {vdd}*{cp:.2f}*{2 * VD_TARGET}"
              f" = {e_pre:.1f} fJ")
    e_kd = (2 * cg(d["MD"]) + cg(d["MKR"])) * vdd ** 2
    # SPP/SPN swing from ~|Vthp| to VDD each decision (M6/M7 drains, MDP gates, the latch PMOS sources)
    e_sp = (2 * cdb(d["M6"]["w"]) + 2 * cg(d["MDP"]) + 2 * cdb(d["MLP"]["w"])) * vdd * (vdd - t["threshold"]["vthp"]) \
        if "M6" in d else 0.0
    if "MSR" in d:
        # SPP/SPN start from VSS (MSR), not from ~|Vthp|
        e_sp *= vdd / (vdd - t["threshold"]["vthp"])
    e_tail = 0.0
    if "MRT" in d:
        # TAIL swings VDD each strobe: the tail switch's drain (M3; M3A in the dynamic bias), the pair's sources,
        # MRT's drain, the MSR and MKS gates (the StrongARM's MKS is one device, the double tail's two mirrored
        # halves, templates/doubletail.spice.j2)
        sw = "M3A" if "M3A" in d else "M3"
        count_mks = 2 if topology == "doubletail" and d.get("MKS", {}).get("nf", 1) == 1 else 1
        c_tail = cdb(d[sw]["w"]) + 2 * cdb(w) + cdb(d["MRT"]["w"]) + (2 * cg(d["MSR"]) if "MSR" in d else 0.0) \
            + (count_mks * cg(d["MKS"]) if "MKS" in d else 0.0)
        e_tail = c_tail * vdd ** 2
        r.say(f"   TAIL reset: Ctail = Cdb({sw}) + 2*Cdb(M1) + Cdb(MRT)" + (" + 2*Cg(MSR)" if "MSR" in d else "")
              + (f" + {count_mks}*Cg(MKS)" if "MKS" in d else "") + f" = {c_tail:.2f} fF; "
              f"Ctail*VDD^2 = {e_tail:.1f} fJ")
    e = e_pre + e_latch + e_clk + e_kd + e_sp + e_tail
    r.say(f"   + latch (Cout+SP) {e_latch:.1f} + clock gates {e_clk:.1f} + compensator drive {e_kd:.1f}"
          + (f" + SPP/SPN (M6/M7, MDP, latch sources) {e_sp:.1f}" if e_sp else "")
          + (f" + TAIL {e_tail:.1f}" if e_tail else "") + f" = {e:.1f} fJ")
    r.checks["energy"] = e

    # 9. Area: device count and pitch.
    lay = t["layout"]
    ovh = lay["device_pitch_overhead_um"]
    count = {"M1": 2, "MD": 2, "MDC": 2, "MSR": 2, "MKS": 2 if topology == "doubletail" else 1, "MLP": 2, "MLN": 2, "M4": 2, "M10": 2, "M12": 2, "MR": 4, "M6": 2, "MDP": 2}
    a_dev = sum(count.get(k, 1) * (v["w"] + ovh) * (v["l"] + ovh) for k, v in d.items() if k != "CTAIL")
    a_cell = a_dev / lay["utilisation"]
    n_dev = sum(count.get(k, 1) for k in d if k != "CTAIL")
    if "CTAIL" in d:
        # MIM sits over the devices in met3/met4; plate edge, island and taps add ~1.7 um (side 9: 113.4 um2 drawn)
        a_cell = max(a_cell, (d["CTAIL"]["w"] + 1.7) ** 2)
    r.say(f"-- 9. area: {n_dev} transistors, sum (W+{ovh})(L+{ovh}) = {a_dev:.1f} um2, / utilisation "
          f"{lay['utilisation']} = {a_cell:.1f} um2")
    r.checks["area"] = a_cell
    r.checks["kickback"] = kick_res

    # 10. Margin: NOR ML of 8 16T cells at the strobe.
    margin = margin_hand(spec, s_tot, s_n, r)
    r.checks["margin"] = margin

    r.say("-- hand verdicts against the spec table:")
    for key in ("noise", "offset", "delay", "energy", "kickback", "area", "margin"):
        row = rows[key]
        v = r.checks[key]
        r.say(f"   {row.title:34s} {v:9.2f} {row.unit:7s} limit {row.limit_text():14s} "
              f"(brief {row.brief_limit:g})  {'PASS' if row.met(v) else 'FAIL'}")
    return d, r


def margin_hand(spec: Spec, s_os: float, s_n: float, r: Report) -> float:
    """ML at the strobe for a full match and for one mismatching 16T cell, in units of sqrt(σos²+σn²)."""
    t = tech()
    c = spec.conditions
    vdd, vref, cml = float(c["vdd_v"]), float(c["vref_v"]), float(c["c_ml_f"])
    kn, vthn = t["threshold"]["kn_ua_v2"], t["threshold"]["vthn"]
    i_stack = kn / 2 * (0.42 / 0.15) * (vdd - vthn) ** 2 / 2 * 1e-6     # two minimum NMOS in series
    t_search = float(c["t_search_s"])
    v_mis = max(0.0, vdd - i_stack * t_search / cml)
    v_match = vdd - 8 * 1e-9 * t_search / cml                        # 8 off stacks leaking ~1 nA each
    m = min(v_match - vref, vref - v_mis)
    sig = math.hypot(s_os, s_n) * 1e-3
    r.say(f"-- 10. margin: one-mismatch stack I = {i_stack * 1e6:.0f} uA discharges {cml * 1e15:g} fF for "
          f"{t_search * 1e9:g} ns -> V_1mis = {v_mis:.2f} V; V_match = {v_match:.3f} V; VREF {vref} V;")
    r.say(f"   margin = min({v_match - vref:.3f}, {vref - v_mis:.3f}) V = {m * 1e3:.0f} mV = {m / sig:.0f} sigma "
          f"(sigma = sqrt({s_os:.2f}^2+{s_n:.3f}^2) mV)")
    return m / sig


def write_sizes(topology: str, devices: dict, spec: Spec) -> None:
    path = sizes_path(topology)
    path.parent.mkdir(parents=True, exist_ok=True)
    body = {"topology": topology, "spec": str(spec.path.name), "units": "um (W, L, MIM side)",
            "devices": devices}
    tmp = path.with_suffix(".tmp")
    tmp.write_text("# written by 'chimla size'; read by the netlist templates\n"
                   + yaml.safe_dump(body, sort_keys=True))
    tmp.replace(path)


def all_topologies(names):
    return list(TOPOLOGIES) if names in (None, "all") else [check_topology(names)]
