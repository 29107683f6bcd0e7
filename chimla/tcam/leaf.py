"""Leaf cells of the TCAM layout (16T cell, row periphery, column periphery), drawn with chimla.layout's device
templates and grid router.

A leaf is a list of bands (one device type each, n bands below p bands so every p band's n-well sits on top and
consecutive p bands share one well). Devices are packed left to right with diffusion sharing (placer.Side), a
tap at each band's left end and one at the right end of a long band. All of the leaf's nets, its ports included,
are routed inside the leaf; the parent sees each port as the routed tree of that net (many access nodes) and
every node the leaf uses as taken.
"""
import math
from dataclasses import dataclass, field

from laygo2.object.database import Design

from ..errors import ChimlaError
from ..layout.devices import Mos, Tap
from ..layout.generate import Placed, _wells_and_npc, draw_routes
from ..layout.laygo import place_device, placement_grid, to_shapes
from ..layout.placer import Side
from ..layout.router import Router
from ..layout.tech import Shapes, layout_tech, pitch, rule


@dataclass
class Leaf:
    name: str
    shapes: Shapes
    cols: int
    rows: int
    ports: dict = field(default_factory=dict)    # net -> set of nodes (local grid)
    used: set = field(default_factory=set)       # every node the leaf draws metal on
    pads: set = field(default_factory=set)       # nodes drawn as full pads
    ndev: int = 0


def parse_subckts(text: str) -> dict:
    """name -> (ports, [instance token lists]) of every subckt in a SPICE text."""
    out, cur = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0].startswith("+") and cur is not None and not out[cur][1]:
            out[cur][0].extend(t for t in line[1:].split() if "=" not in t)
            continue
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            out[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None and tok[0][0] in "Xx":
            out[cur][1].append(tok)
    return out


def flat_devices(subs: dict, name: str, mapping=None, prefix="") -> list:
    """The transistors of subckt `name`, nested subckts flattened, nets in `name`'s own terms."""
    ports, insts = subs[name]
    mapping = mapping or {p: p for p in ports}
    net = lambda n: mapping.get(n, f"{prefix}{n}")                         # noqa: E731
    devs = []
    for tok in insts:
        pos = [t for t in tok[1:] if "=" not in t]
        model = pos[-1]
        if "fet" in model:
            p = {k.lower(): float(v) for k, v in (t.split("=") for t in tok[1:] if "=" in t)}
            d, g, s, b = (net(x) for x in pos[:4])
            devs.append((Mos(prefix + tok[0][1:], "n" if "nfet" in model else "p", p["w"], p["l"],
                             int(p.get("nf", 1)), {"d": d, "g": g, "s": s}), b))
        elif model in subs:
            sub_ports = subs[model][0]
            m = {sp: net(x) for sp, x in zip(sub_ports, pos[:-1])}
            devs += flat_devices(subs, model, m, f"{prefix}{tok[0][1:]}_")
        else:
            raise ChimlaError(f"layout {name}: no template for {model}")
    return devs


def pack_bands(devs: list, max_cols: int) -> list:
    """Greedy bands no wider than max_cols columns: n devices first, then p; netlist order kept so that
    neighbours in the netlist (stacks) tend to share diffusion."""
    gap = int(rule("device_gap"))
    bands = []
    for kind in ("n", "p"):
        cur, width = [], 0
        for d in (d for d in devs if d.kind == kind):
            w = d.ncols + gap
            if cur and width + w > max_cols:
                bands.append((kind, cur))
                cur, width = [], 0
            cur.append(d)
            width += w
        if cur:
            bands.append((kind, cur))
    return bands


def build_leaf(name: str, bands_spec: list, ports: list, edges: dict | None = None,
               tap_nets: dict | None = None) -> Leaf:
    """bands_spec: [(kind, [Mos, ...])] bottom to top. edges: port -> sides ('l', 'r', 'b', 't') where the port
    must reach the leaf's empty margin (met1 on bottom/top, met2 on left/right), so the array router always
    finds it from outside, whatever the leaf's own wiring encloses. tap_nets: band index -> body net, for a band
    whose well or substrate is not the supply (a p band in its own n-well tied to a signal); such a band must
    not touch another p band, or the two wells would merge."""
    P = pitch()
    margin = layout_tech()["grid"]["margin"]
    gap = int(rule("device_gap"))
    bands, placed, taps = [], [], []
    row0 = margin
    ncols = 0
    for bi, (kind, devs) in enumerate(bands_spec):
        side = Side(None, +1)
        cols = []
        for d in devs:
            if d.kind != kind:
                raise ChimlaError(f"layout {name}: {d.name} is {d.kind}mos in a {kind} band")
            cols.append((d, side.add(d)))
        shift = margin + gap
        net = (tap_nets or {}).get(bi, "VSS" if kind == "n" else "VDD")
        taps.append(Placed(Tap(f"TAP{bi}L", kind, net), margin, bi, "top"))
        hi = 0
        for d, c in cols:
            placed.append(Placed(d, c + shift, bi, "top"))
            hi = max(hi, c + shift + d.ncols - 1)
        if (hi - margin) * P > rule("tap_reach"):
            hi += gap
            taps.append(Placed(Tap(f"TAP{bi}R", kind, net), hi, bi, "top"))
        ncols = max(ncols, hi)
        top_h = max(d.diff_top() for d in devs)
        g = math.ceil((top_h + rule("gate_row_clear")) / P - 1e-9)
        bands.append({"kind": kind, "row0": row0, "grow": row0 + g})
        row0 += g + int(rule("band_gap"))
    cols, rows = ncols + margin + 1, bands[-1]["grow"] + margin + 1
    sh = Shapes()
    design = Design(name=name, libname="chimla")
    pg = placement_grid()
    for pl in placed + taps:
        b = bands[pl.band]
        place_device(design, pg, pl.dev, pl.col, b["row0"], b["grow"])
    groups = {}
    wire = layout_tech()["grid"]["wire"]
    for _, net, node in to_shapes(design, sh):
        sh.square("met1", node[1] * P, node[2] * P, wire)
        groups.setdefault(net, []).append({node})
    _wells_and_npc(sh, bands, placed, taps)
    drawn = {n for g in groups.values() for grp in g for n in grp}
    for side in "lrbt":
        nets = [p for p in ports if side in (edges or {}).get(p, "")]
        if not nets:
            continue
        span = (cols if side in "bt" else rows) - 3
        if len(nets) > span // 1 + 1:
            raise ChimlaError(f"layout {name}: {len(nets)} ports do not fit on edge '{side}'")
        for i, p in enumerate(nets):
            k = 1 + (round(i * span / (len(nets) - 1)) if len(nets) > 1 else span // 2)
            node = {"b": (0, k, 0), "t": (0, k, rows - 1), "l": (1, 0, k), "r": (1, cols - 1, k)}[side]
            groups.setdefault(p, []).append({node})
    router = Router(cols, rows)
    try:
        routes = router.route(groups)
    except ChimlaError as e:
        raise ChimlaError(f"layout {name}: {e}") from None
    draw_routes(sh, routes, drawn)
    missing = [p for p in ports if p not in groups]
    if missing:
        raise ChimlaError(f"layout {name}: ports {' '.join(missing)} reach no device")
    leaf = Leaf(name, sh, cols, rows, ndev=len(placed))
    for n, (nodes, edges) in routes.items():
        leaf.used |= set(nodes)
        if n in ports:
            leaf.ports[n] = set(nodes)
    for p in ports:
        leaf.ports.setdefault(p, {x for g in groups[p] for x in g})
    leaf.used |= drawn
    leaf.pads = set(drawn)
    for nodes, edges in routes.values():
        for e in edges:
            if len({x[0] for x in e}) == 2:
                leaf.pads |= set(e)
    return leaf
