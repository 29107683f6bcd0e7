"""Build one rival's layout: parse its netlist, place devices in bands, route, draw, write GDS.

Steps: 1. templates and grid (devices.py wrapped by laygo.py as laygo2 templates on a laygo2 PlacementGrid),
2. instances from the netlist the benches simulate, 3. columns from the floorplan, placed by laygo2 Designs
(one per GDS cell), 4. routing (router.py: laygo2 has no automatic router), 5. pins, 6. export GDS with
klayout.db + a JSON side file that the sign-off and the planted faults read.
"""
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from laygo2.object.database import Design

from .. import ROOT
from ..errors import ChimlaError
from ..netlist import cell_netlist, check_topology, load_sizes
from .devices import Mos, Tap
from .floorplan import FLOORPLANS, LATCH_INTERNAL, LATCH_N, LATCH_P
from .laygo import place_device, placement_grid, to_shapes
from .placer import pad_cols, place_band
from .router import Router, add_shields
from .tech import Shapes, layout_tech, pitch, rule, snap

PINS = ("CLK", "INP", "INN", "OUTP", "OUTN", "VDD", "VSS")
BUILD = ROOT / "build" / "layout"
# what a drawing depends on besides the netlist: a layout is reused only while these are unchanged too
SOURCES = [*(Path(__file__).parent / f for f in ("generate.py", "router.py", "placer.py", "floorplan.py",
                                                  "devices.py", "laygo.py", "tech.py")),
           ROOT / "tech" / "sky130_layout.yaml"]


def layout_key(text: str, *extra) -> str:
    """The content address of a drawing: the netlist, the generator's code and technology file, options."""
    from .cache import key
    return key(text, *(p.read_bytes() for p in SOURCES), *extra)


# ---- 2. instances from the netlist -------------------------------------------------------------------------
@dataclass
class Parsed:
    top: dict = field(default_factory=dict)       # name -> Mos
    latch: dict = field(default_factory=dict)     # name -> Mos (latch-local nets)
    latch_map: dict = field(default_factory=dict)  # latch port -> top net
    bulk: dict = field(default_factory=dict)      # device name -> bulk net (top names)
    mims: list = field(default_factory=list)      # (name, top, bottom, w, l)


def _params(tokens):
    return {k.lower(): float(v) for k, v in (t.split("=") for t in tokens if "=" in t)}


def parse_netlist(text: str, topology: str) -> Parsed:
    out = Parsed()
    cur = None
    latch_ports = []
    for raw in text.splitlines():
        line = raw.split("*")[0].strip() if not raw.lstrip().startswith("*") else ""
        if not line:
            continue
        tok = line.split()
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            if cur == "chimla_latch":
                latch_ports = tok[2:]
            continue
        if tok[0].lower() == ".ends":
            cur = None
            continue
        if not tok[0].upper().startswith("X") or cur is None:
            continue
        name = tok[0][1:]
        pos = [t for t in tok[1:] if "=" not in t]
        model = pos[-1]
        p = _params(tok[1:])
        if model == "chimla_latch":
            out.latch_map = dict(zip(latch_ports, pos[:-1]))
        elif "fet" in model:
            d, g, s, b = pos[:4]
            m = Mos(name, "n" if "nfet" in model else "p", p["w"], p["l"], int(p.get("nf", 1)),
                    {"d": d, "g": g, "s": s})
            (out.latch if cur == "chimla_latch" else out.top)[name] = m
            out.bulk[name] = b
        elif "cap_mim" in model:
            out.mims.append((name, pos[0], pos[1], p["w"], p["l"]))
        else:
            raise ChimlaError(f"layout {topology}: no template for model {model} ({name})")
    for n in out.latch:
        out.bulk[n] = out.latch_map.get(out.bulk[n], out.bulk[n])
    return out


# ---- 3. placement -----------------------------------------------------------------------------------------
@dataclass
class Placed:
    dev: object
    col: int
    band: int
    cell: str           # 'top' or 'latch'


def mirror_map(topology: str) -> dict:
    m = {}
    for a, b in FLOORPLANS[topology]["mirror"]:
        m[a], m[b] = b, a
    return m


def place(parsed: Parsed, topology: str):
    """Bands bottom to top, columns around one mirror axis; returns bands, placed devices, taps, grid size, axis."""
    fp = FLOORPLANS[topology]
    margin = layout_tech()["grid"]["margin"]
    gap = int(rule("device_gap"))
    P = pitch()
    mm = mirror_map(topology)
    mirror_net = lambda n: mm.get(n, n)                                   # noqa: E731
    bands, local = [], []
    row0 = margin
    named = {**parsed.top, **parsed.latch}
    for band in fp["bands"]:
        for n in [x for pr in band.get("pairs", []) for x in pr] + band.get("singles", []):
            if n not in parsed.top:
                raise ChimlaError(f"layout chimla_{topology}: floorplan names {n}, absent from the netlist")
    swap = fp.get("latch_swap", False)
    for band in fp["bands"]:
        # opt-in: a pair's terminal contacted at the top of its strap (both mirror images alike)
        for ln, rn in band.get("pairs", []):
            if ln in band.get("top_pins", {}):
                parsed.top[ln].top_pin = parsed.top[rn].top_pin = band["top_pins"][ln]

    def trial(band, split):
        cols = place_band(band, parsed.top, parsed.latch, swap, mirror_net, split)
        lo = min(c for _, c, _ in cols) - gap                     # the tap
        hi = max(c + d.ncols - 1 for d, c, _ in cols)
        return lo, hi

    # split each band's singles between the sides: a few greedy rounds on the widest extent; a floorplan may fix
    # how many singles of a band go left ('split'), and that band is then left out of the search
    splits = [band.get("split", 0) for band in fp["bands"]]
    for _ in range(3):
        for bi, band in enumerate(fp["bands"]):
            if "split" in band:
                continue
            others = [trial(b, splits[j]) for j, b in enumerate(fp["bands"]) if j != bi]
            lo_o = min([o[0] for o in others] + [0])
            hi_o = max([o[1] for o in others] + [0])
            splits[bi] = min(range(len(band.get("singles", [])) + 1),
                             key=lambda k: (max(hi_o, trial(band, k)[1]) - min(lo_o, trial(band, k)[0]), k))
    used = []
    for bi, band in enumerate(fp["bands"]):
        kind = band["kind"]
        cols = place_band(band, parsed.top, parsed.latch, swap, mirror_net, splits[bi])
        for dev, _, _ in cols:
            if dev.kind != kind:
                raise ChimlaError(f"layout chimla_{topology}: {dev.name} is {dev.kind}mos in a {kind} band")
            used.append(dev.name)
        top_h = max(d.diff_top() for d, _, _ in cols)
        g = math.ceil((top_h + rule("gate_row_clear")) / P - 1e-9)
        bands.append({"kind": kind, "row0": row0, "grow": row0 + g})
        local.append(cols)
        row0 += g + int(rule("band_gap"))
    missing = set(named) - set(used)
    dup = {n for n in used if used.count(n) > 1}
    if missing or dup:
        raise ChimlaError(f"layout chimla_{topology}: floorplan leaves out {sorted(missing)} / repeats {sorted(dup)}")
    # one axis for all bands, far enough right that every band's tap fits at the left margin
    tap_mode = [band.get("taps", "left") for band in fp["bands"]]
    def need(cols, mode):       # columns left of the axis that a band needs, its taps included
        left = -min(c for _, c, _ in cols)
        if mode == "both":
            left = max(left, max(c + d.ncols - 1 for d, c, _ in cols))
        return margin + (0 if mode == "none" else gap) + left
    axis = max(need(cols, mode) for cols, mode in zip(local, tap_mode))
    placed, taps = [], []
    ncols = 0
    for bi, cols in enumerate(local):
        lo = min(c for _, c, _ in cols) + axis
        hi = max(c + d.ncols - 1 for d, c, _ in cols) + axis
        net = "VSS" if bands[bi]["kind"] == "n" else "VDD"
        mode = tap_mode[bi]
        if mode == "both":
            # a tap at each end, mirror images across the axis, so the bodies of mirrored devices see the same
            # substrate resistance to their taps
            reach = max(axis - lo, hi - axis) + gap
            if axis - reach < margin:
                raise ChimlaError(f"layout chimla_{topology}: band {bi} has no room for its mirrored taps")
            taps.append(Placed(Tap(f"TAP{bi}L", bands[bi]["kind"], net), axis - reach, bi, "top"))
            taps.append(Placed(Tap(f"TAP{bi}R", bands[bi]["kind"], net), axis + reach, bi, "top"))
            hi = max(hi, axis + reach)
        elif mode != "none":
            # a tap at the left end, and one at the right end of a long band (latch-up, Magic LU.2/LU.3: 15 µm)
            taps.append(Placed(Tap(f"TAP{bi}L", bands[bi]["kind"], net), lo - gap, bi, "top"))
            if (hi - lo + gap) * P > rule("tap_reach"):
                taps.append(Placed(Tap(f"TAP{bi}R", bands[bi]["kind"], net), hi + gap, bi, "top"))
                hi += gap
        for dev, c, cell in cols:
            placed.append(Placed(dev, c + axis, bi, cell))
        ncols = max(ncols, hi)
    nrows = bands[-1]["grow"] + margin + 1
    return bands, placed, taps, ncols + margin + 1, nrows, axis


# ---- MIM capacitor: met3 bottom plate, capm, via3 array, met4 top plate out to a met3 island ---------------
def draw_mim(sh, w, l, cols, rows, axis=None):
    """Place the MIM over the devices at the lower left. Returns (plate nodes for via2, island node, cols).

    axis (a floorplan's 'mim_on_axis'): the plate centred on the mirror axis and the top plate's island on the
    axis above it, so the top-plate net couples alike into both halves of the cell."""
    P = pitch()
    margin = layout_tech()["grid"]["margin"]
    c_v2 = margin                                          # via2 column of the bottom plate, left of capm
    if axis is not None:
        half = w / 2 + rule("m3_plate_enc") + rule("capm_via2") + rule("via2") / 2
        c_v2 = max(margin, math.floor((axis * P - half) / P + 1e-9))
    x_v2 = c_v2 * P
    px0 = x_v2 - rule("via2") / 2 - rule("m3_via2_enc")
    cx0 = snap(max(x_v2 + rule("via2") / 2 + rule("capm_via2"), px0 + rule("m3_plate_enc")))
    py0 = margin * P - rule("via2") / 2 - rule("m3_via2_enc")
    cy0 = py0 + rule("m3_plate_enc")
    cx1, cy1 = cx0 + w, cy0 + l
    px1, py1 = cx1 + rule("m3_plate_enc"), cy1 + rule("m3_plate_enc")
    sh.box("met3", px0, py0, px1, py1)
    sh.box("capm", cx0, cy0, cx1, cy1)
    sh.box("met4", cx0, cy0, cx1, cy1)
    v3 = rule("via3")
    enc = rule("capm_via3_enc")
    nx = max(1, int((w - 2 * enc + v3) / (2 * v3)))
    ny = max(1, int((l - 2 * enc + v3) / (2 * v3)))
    for i in range(nx):
        for j in range(ny):
            x = cx0 + enc + v3 / 2 + i * 2 * v3 + (w - 2 * enc - (2 * nx - 1) * v3) / 2
            y = cy0 + enc + v3 / 2 + j * 2 * v3 + (l - 2 * enc - (2 * ny - 1) * v3) / 2
            sh.square("via3", x, y, v3)
    plate = set()
    for r in range(margin, rows, 3):       # every third row: each via2 keeps its met2 neighbours to itself
        y = r * P
        if py0 + rule("m3_via2_enc") <= y - rule("via2") / 2 and y + rule("via2") / 2 <= py1 - rule("m3_via2_enc"):
            plate.add((2, c_v2, r))
    # the top plate leaves the capm on met4 and comes down on a met3 island 1.2 µm clear of the bottom plate,
    # low beside the tail devices: at mid-height the strap ran past the right input's gate row (INN-VCAP 0.14 fF
    # against INP-VCAP 0.02)
    if axis is None:
        ci = math.ceil((px1 + rule("m3_plate_space") + 0.25) / P - 1e-9)
        ri = math.ceil((cy0 + 0.25) / P - 1e-9)
        xi, yi = ci * P, ri * P
        sh.box("met4", cx1 - 1.0, yi - 0.25, xi + 0.25, yi + 0.25)
    else:
        ci, ri = axis, math.ceil((py1 + rule("m3_plate_space") + 0.25) / P - 1e-9)
        xi, yi = ci * P, ri * P
        sh.box("met4", xi - 0.25, cy1 - 1.0, xi + 0.25, yi + 0.25)
    sh.square("via3", xi, yi, v3)
    sh.square("met3", xi, yi, 0.5)
    if not plate:
        raise ChimlaError("layout: MIM bottom plate has no room for a via2")
    return plate, (2, ci, ri), max(cols, ci + margin + 1), max(rows, math.ceil((py1 + 0.2) / P) + 1, ri + margin + 1)


# ---- 4.-6. route, draw, export ------------------------------------------------------------------------------
def draw_routes(sh, routes, drawn):
    """Wires are drawn at minimum width (less C to neighbours); full pads only where a via lands."""
    P = pitch()
    w = layout_tech()["grid"]["wire"]
    thin = layout_tech()["grid"]["wire_thin"]
    metal = {0: "met1", 1: "met2"}
    for name, (nodes, edges) in routes.items():
        via_nodes = {n for e in edges if len({x[0] for x in e}) == 2 for n in e}
        for n in nodes:
            if n[0] < 2 and n in via_nodes and n not in drawn:
                sh.square(metal[n[0]], n[1] * P, n[2] * P, w)
                drawn.add(n)
        for e in edges:
            a, b = sorted(e)
            if a[0] == b[0]:
                # between two pads a thin wire would leave notches narrower than the metal space
                padded = {a, b} <= (via_nodes | drawn)
                h = (w if padded else thin) / 2
                sh.box(metal[a[0]], a[1] * P - h, a[2] * P - h, b[1] * P + h, b[2] * P + h)
            else:
                lo = min(a[0], b[0])
                sh.square("via1" if lo == 0 else "via2", a[1] * P, a[2] * P, rule("via1" if lo == 0 else "via2"))
                if lo == 1:      # via2 wants 0.085 of met2 on two opposite edges: a longer pad, along the wire
                    long = rule("via2") / 2 + rule("m3_via2_enc")
                    m2 = (1, a[1], a[2])
                    along_y = any(min(x[0] for x in f) == 1 == max(x[0] for x in f) and m2 in f
                                  and len({x[1] for x in f}) == 1 for f in edges)
                    hx, hy = (w / 2, long) if along_y else (long, w / 2)
                    sh.box("met2", a[1] * P - hx, a[2] * P - hy, a[1] * P + hx, a[2] * P + hy)


def generate(topology: str, devices: dict | None = None, out_dir=None, input_exits: bool = False) -> dict:
    """Lay out chimla_<topology>; write <out_dir or build/layout/<t>/p<pid>>/chimla_<t>.gds and .json."""
    check_topology(topology)
    devices = devices if devices is not None else load_sizes(topology)
    text = cell_netlist(topology, devices)
    parsed = parse_netlist(text, topology)
    bands, placed, taps, cols, rows, axis = place(parsed, topology)
    P = pitch()
    sh = {"top": Shapes(), "latch": Shapes()}
    wire = layout_tech()["grid"]["wire"]

    groups = {}            # top net -> list of pin groups
    latch_pins = {}        # latch-local net -> nodes
    dev_boxes = {}
    # laygo2 places every template instance on its grid, one Design per GDS cell
    designs = {"top": Design(name=f"chimla_{topology}", libname="chimla"),
               "latch": Design(name="chimla_latch", libname="chimla")}
    pg = placement_grid()
    for pl in placed + taps:
        b = bands[pl.band]
        place_device(designs[pl.cell], pg, pl.dev, pl.col, b["row0"], b["grow"])
        if isinstance(pl.dev, Mos):
            dev_boxes[pl.dev.name] = {"cell": pl.cell, "col": pl.col, "row0": b["row0"], "grow": b["grow"],
                                      "ncols": pl.dev.ncols, "wf": pl.dev.wf, "kind": pl.dev.kind}
    for cell, design in designs.items():
        for _, net, node in to_shapes(design, sh[cell]):
            sh[cell].square("met1", node[1] * P, node[2] * P, wire)
            if cell == "latch":
                latch_pins.setdefault(net, set()).add(node)
            else:
                groups.setdefault(net, []).append({node})
    drawn = {n for g in groups.values() for grp in g for n in grp} | {n for s in latch_pins.values() for n in s}

    # wells, implant-free helpers per band: n-well over p bands (consecutive p bands share one well), npc strips
    _wells_and_npc(sh["top"], bands, placed, taps)
    # Magic reads each GDS cell on its own: the latch carries its own well and npc under the top's ones
    _wells_and_npc(sh["latch"], bands, [pl for pl in placed if pl.cell == "latch"], [], tap_room=False)

    met3 = set()
    reserve = {}
    mim = None
    if parsed.mims:
        if len(parsed.mims) > 1:
            raise ChimlaError(f"layout {topology}: one MIM per cell is drawn, netlist has {len(parsed.mims)}")
        name, ctop, cbot, w, l = parsed.mims[0]
        plate, island, cols, rows = draw_mim(sh["top"], w, l, cols, rows,
                                             axis if FLOORPLANS[topology].get("mim_on_axis") else None)
        mim_box = sh["top"].rects["met3"][0]        # draw_mim's first met3 box: the bottom plate
        met3 = {(c, r) for _, c, r in plate} | {island[1:]}
        groups.setdefault(cbot, []).append(set(plate))
        groups.setdefault(ctop, []).append({island})
        for net, nodes in ((cbot, plate), (ctop, {island})):
            for _, c, r in nodes:
                for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                    reserve[(1, c + dc, r + dr)] = net
        mim = {"name": name, "top": ctop, "bottom": cbot, "w": w, "l": l}

    # the latch routes its own cross-coupling inside its columns first; the top sees that as finished wiring
    latch_cols = [c for pl in placed if pl.cell == "latch" for c in (pl.col, pl.col + pl.dev.ncols - 1)]
    latch_rows = [bands[pl.band][k] for pl in placed if pl.cell == "latch" for k in ("row0", "grow")]
    lr = Router(cols, rows)
    lr.owner.update(reserve)              # the MIM's via2 neighbours stay free of the latch wiring
    inner = {n: [{x} for x in latch_pins[n]] for n in LATCH_INTERNAL}
    for n, nodes in latch_pins.items():
        for x in nodes:
            lr.owner[x] = n
    for n in LATCH_INTERNAL:
        lr.regions[n] = (min(latch_cols) - 1, min(latch_rows) - 1, max(latch_cols) + 1, max(latch_rows) + 1)
    try:
        latch_routes = lr.route(inner)
    except ChimlaError as e:
        raise ChimlaError(f"layout chimla_{topology}: latch {e}") from None
    draw_routes(sh["latch"], latch_routes, drawn)
    for n, nodes in latch_pins.items():
        top_net = parsed.latch_map[n]
        if n in latch_routes:
            groups.setdefault(top_net, []).append(set(latch_routes[n][0]))
        else:
            groups.setdefault(top_net, []).extend({x} for x in nodes)

    router = Router(cols, rows, met3)
    router.owner.update(reserve)
    router.axis, router.mirror = axis, FLOORPLANS[topology]["mirror"]
    router.quiet = {n for pr in FLOORPLANS[topology]["mirror"] for n in pr} - set(LATCH_INTERNAL)
    router.quiet |= set(FLOORPLANS[topology].get("quiet_extra", ()))
    router.shields = set(FLOORPLANS[topology].get("shields", router.shields))
    router.sensitive = {"INP", "INN"}
    router.beside_cost = FLOORPLANS[topology].get("beside_cost", router.beside_cost)
    router.quiet_cross_cost = FLOORPLANS[topology].get("quiet_cross_cost", router.quiet_cross_cost)
    if mim and FLOORPLANS[topology].get("plate_cost"):
        router.plate_cost = FLOORPLANS[topology]["plate_cost"]
        router.under_plate = {(c, r) for c in range(cols) for r in range(rows)
                              if mim_box[0] <= c * P <= mim_box[2] and mim_box[1] <= r * P <= mim_box[3]}
    router.core = (min(pl.col for pl in placed + taps), bands[0]["row0"],
                   max(pl.col + pl.dev.ncols - 1 for pl in placed + taps), bands[-1]["grow"])
    # the gate poly of an input device runs up its pad column from the diffusion to the gate row: a signal wire
    # drawn along it couples onto the input as much as one beside the input wire
    for pl in placed:
        if pl.cell == "top" and pl.dev.nets["g"] in router.sensitive:
            b = bands[pl.band]
            for c in pad_cols(pl.dev, pl.col):
                router.sense_area |= {(lay, c, rr) for lay in (0, 1) for rr in range(b["row0"], b["grow"] + 1)}
    if input_exits:
        # a parent (the TCAM array) must reach INP/INN from outside: each also runs to the bottom margin, at
        # mirror-image columns so the differential pair keeps its symmetry
        k = 2
        for net, c in (("INP", axis - k), ("INN", axis + k)):
            if not 0 <= c < cols:
                raise ChimlaError(f"layout {topology}: no room for the {net} exit")
            groups.setdefault(net, []).append({(0, c, 0)})
    try:
        routes = router.route(groups)
    except ChimlaError as e:
        raise ChimlaError(f"layout chimla_{topology}: {e}") from None
    add_shields(router, routes, router.sensitive, "VSS", reach=8)
    draw_routes(sh["top"], routes, drawn)

    # 5. pins: a label on a met1 node of each port net
    labels = {}
    lab = layout_tech()["layers"]
    for pin in PINS:
        if pin not in routes:
            raise ChimlaError(f"layout {topology}: port {pin} has no net in the cell")
        cand = sorted(n for grp in groups[pin] for n in grp if n[0] == 0)
        node = cand[0]
        x, y = node[1] * P, node[2] * P
        sh["top"].square("met1_pin", x, y, 0.14)
        sh["top"].text("met1_pin", pin, x, y)
        sh["top"].text("met1_label", pin, x, y)
        labels[pin] = node

    # internal nets get a plain label too, so the extracted netlists keep the schematic's node names (XN, DIN..)
    for net in sorted(set(routes) - set(PINS)):
        cand = sorted(n for grp in groups[net] for n in grp if n[0] == 0)
        if cand:
            sh["top"].text("met1_label", net, cand[0][1] * P, cand[0][2] * P)

    if out_dir is None:
        from .cache import workdir
        out_dir = workdir(BUILD / topology)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"chimla_{topology}.gds"
    write_gds(gds, topology, sh)
    bb = merged_bbox(sh)
    info = {
        "topology": topology, "gds": str(gds), "cell": f"chimla_{topology}", "pitch": P,
        "bbox": bb, "area_um2": round((bb[2] - bb[0]) * (bb[3] - bb[1]), 3), "grid": [cols, rows], "axis": axis,
        "labels": {k: list(v) for k, v in labels.items()},
        "routes": {n: {"nodes": sorted(map(list, r[0])), "edges": [sorted(map(list, e)) for e in r[1]]}
                   for n, r in routes.items()},
        "devices": dev_boxes, "mim": mim,
    }
    (out_dir / f"chimla_{topology}.json").write_text(json.dumps(info, indent=1))
    return info


def _wells_and_npc(sh, bands, placed, taps, tap_room=True):
    P = pitch()
    lic = rule("licon") / 2
    by_band = {}
    for pl in placed + taps:
        by_band.setdefault(pl.band, []).append(pl)
    runs = []
    for bi, b in enumerate(bands):
        items = by_band.get(bi)
        if not items:
            continue
        x0 = min(pl.col for pl in items) * P
        x1 = max(pl.col + pl.dev.ncols - 1 for pl in items) * P
        top = max(pl.dev.diff_top() for pl in items)
        if b["kind"] == "p":
            half = lic + rule("tap_enc") if tap_room else Mos.diff_below()
            y0 = b["row0"] * P - half - rule("nwell_enc")
            y1 = b["row0"] * P + top + rule("nwell_enc")
            y1 = max(y1, y0 + rule("nwell_min"))
            if runs and runs[-1][4] == bi - 1:
                r = runs[-1]
                runs[-1] = [min(r[0], x0 - half - rule("nwell_enc")), r[1], max(r[2], x1 + half + rule("nwell_enc")), y1, bi]
            else:
                runs.append([x0 - half - rule("nwell_enc"), y0, x1 + half + rule("nwell_enc"), y1, bi])
        gates = [pl for pl in items if isinstance(pl.dev, Mos)]
        if gates:
            gx0 = min(pl.col for pl in gates) * P
            gx1 = max(pl.col + pl.dev.ncols - 1 for pl in gates) * P
            e = lic + rule("npc_enc")
            sh.box("npc", gx0 - e, b["grow"] * P - e, gx1 + e, b["grow"] * P + e)
    for r in runs:
        sh.box("nwell", *r[:4])


def merged_bbox(sh):
    boxes = [s.bbox() for s in sh.values() if s.rects]
    return [min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)]


def write_gds(path, topology, sh):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    lmap = layout_tech()["layers"]
    idx = {name: ly.layer(*v) for name, v in lmap.items()}
    top = ly.create_cell(f"chimla_{topology}")
    latch = ly.create_cell("chimla_latch")
    for cell, s in ((top, sh["top"]), (latch, sh["latch"])):
        for layer, rects in s.rects.items():
            shapes = cell.shapes(idx[layer])
            for x1, y1, x2, y2 in rects:
                shapes.insert(kdb.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
        for layer, txt, x, y in s.texts:
            cell.shapes(idx[layer]).insert(kdb.Text(txt, kdb.Trans(round(x * 1000), round(y * 1000))))
    top.insert(kdb.CellInstArray(latch.cell_index(), kdb.Trans()))
    ly.write(str(path), gds_options())


def gds_options():
    """No time stamps in the GDS header: the same drawing gives the same bytes, whenever and wherever written."""
    import klayout.db as kdb
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    return opt
