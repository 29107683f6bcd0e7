"""Layout of the NOR TCAM array (issue 5): leaf cells tiled, one chimla_<sa> GDS cell per row, routed, signed off.

Floorplan (grid columns/rows of chimla.layout's 0.46 µm routing pitch):

    [row periphery r] [cell r,0] ... [cell r,C-1] [chimla_<sa>]      one such strip per row, row 0 at the bottom
                      [col periphery 0] ... [col periphery C-1]      under the array

Every leaf (chimla_tcam_cell, chimla_tcam_row, chimla_tcam_col) routes all its own nets inside itself; the SA cell
comes from chimla.layout.build(sa) as it is (its geometry is read from its GDS and JSON, never assumed). Leaves sit
HGAP columns / VGAP rows apart: the gaps keep n-wells 1.27 µm apart and give the array router its channels. The
array router (the same negotiated-congestion grid router) joins each global net's port trees: ML and WL along the
rows, SL/SLB and the four bit lines down the columns, controls, supplies. Every node a leaf or SA uses for another
net is blocked, so array wires never come nearer than the grid pitch to them.

Outputs in build/tcam/<rows>x<cols>_<sa>/<key>/ (drawn in a folder of the job's own and renamed there, see
chimla/layout/cache.py): the hierarchical GDS (DRC), a flat copy with only the array's labels (extraction; subcell
labels like the eight SAs' INP would otherwise name different nets alike), the SA cell it instances, a JSON side
file. Sign-off and the planted fault work in p<pid>/ beside them.
"""
import hashlib
import time
from pathlib import Path

from .. import ROOT
from ..errors import ChimlaError
from ..layout.generate import draw_routes, gds_options
from ..layout.router import Router
from ..layout.tech import Shapes, layout_tech, pitch
from . import array
from .leaf import build_leaf, flat_devices, pack_bands, parse_subckts

HGAP, VGAP = 4, 3
SA_PORTS = {"CLK": "CLK", "INP": "ML{r}", "INN": "VREF", "OUTP": "MATCH{r}", "OUTN": "MISS{r}",
            "VDD": "VDD", "VSS": "VSS"}
# where each leaf port meets the leaf's margin: column nets run vertically through the cells, row nets
# horizontally, so neighbouring leaves' edge pins face each other across the gap
_V = ("BL1", "BL1N", "BL0", "BL0N", "SL", "SLB")
EDGES = {
    "chimla_tcam_cell": {**{p: "bt" for p in _V}, "ML": "lr", "WL": "lr", "VDD": "lr", "VSS": "lr"},
    "chimla_tcam_row": {"ML": "r", "WL": "r", "WE": "bt", "PREB": "bt", "RSEL": "l", "VDD": "lr", "VSS": "lr"},
    "chimla_tcam_col": {**{p: "t" for p in _V}, "S1": "b", "S0": "b", "W1": "b", "W0": "b", "SE": "lr",
                        "WE": "lr", "VDD": "lr", "VSS": "lr"},
    "chimla_tcam_vdiode": {"A": "rt", "K": "lb"},
    "chimla_tcam_vdecap": {"VREF": "lt", "VSS": "rb"},
}
# the diode's pfet sits in its own n-well tied to its source A (band 0 is its only band)
TAP_NETS = {"chimla_tcam_vdiode": {0: "A"}}
BUILD = ROOT / "build" / "tcam"


def build_root(rows, cols, sa) -> Path:
    return BUILD / f"{rows}x{cols}_{sa}"


def _sa_sha(sa: str) -> str:
    """The SA drawing's content address (chimla.layout's key: netlist, generator code) with its input exits."""
    from ..layout.generate import layout_key
    from ..netlist import cell_netlist, load_sizes
    return layout_key(cell_netlist(sa, load_sizes(sa)), "input_exits")


def _sa_info(sa: str, out: Path) -> dict:
    """The SA cell drawn by chimla.layout from today's sizes into this array's own build folder, so the array
    and the SA it instances are always published together."""
    from ..layout.generate import generate as sa_generate
    try:
        info = sa_generate(sa, out_dir=out / "sa", input_exits=True)
    except ChimlaError as e:
        raise ChimlaError(f"layout chimla_{sa} (SA for the array): {e}") from None
    info["netlist_sha"] = _sa_sha(sa)
    return info


def _sa_escapes(info: dict, ports: dict, taken: set) -> dict:
    """Ports the SA walls in on met1 and met2 (e.g. INN of the StrongARM): net -> (met2 node of the port tree,
    row outside the cell: -1 below or rows above). A met3 strap joins them, kept 0.3 µm clear of the SA's own
    met3 (the MIM plate); the array router starts from the node outside."""
    import klayout.db as kdb
    cols, rows = info["grid"]
    occupied = set(taken) | {n for s in ports.values() for n in s}
    ly = kdb.Layout()
    ly.read(info["gds"])
    m3 = kdb.Region(ly.cell(info["cell"]).begin_shapes_rec(ly.layer(*layout_tech()["layers"]["met3"]))).merged()
    P = pitch()
    um = lambda v: round(v * 1000)                                         # noqa: E731
    # free nodes reachable from the cell's edge (flood fill on met1/met2): a port touching one is reachable
    def steps(n):
        l, c, r = n
        for m in ((l, c + 1, r), (l, c - 1, r), (l, c, r + 1), (l, c, r - 1), (1 - l, c, r)):
            if 0 <= m[1] < cols and 0 <= m[2] < rows:
                yield m
    seen = {(l, c, r) for l in (0, 1) for c in range(cols) for r in range(rows)
            if (c in (0, cols - 1) or r in (0, rows - 1)) and (l, c, r) not in occupied}
    todo = list(seen)
    while todo:
        for m in steps(todo.pop()):
            if m not in seen and m not in occupied:
                seen.add(m)
                todo.append(m)
    out = {}
    straps = kdb.Region()
    for net, nodes in ports.items():
        if any(m in seen for n in nodes for m in steps(n)):
            continue
        # a met2 node joined by wire to both neighbours along one axis: the via2 pad stretches along them
        edges = {frozenset(map(tuple, e)) for e in info["routes"][net]["edges"]}
        cand = []
        for n in sorted(x for x in nodes if x[0] == 1):
            for axis, (dc, dr) in (("h", (1, 0)), ("v", (0, 1))):
                if all(frozenset({n, (1, n[1] + k * dc, n[2] + k * dr)}) in edges for k in (-1, 1)):
                    cand.append((n, axis))
        pick = None
        for n, axis in cand:
            # straight out of the cell on met3: down, up, left or right, clear of the SA's met3 and other exits
            for out_node in ((n[1], -1), (n[1], rows), (-1, n[2]), (cols, n[2])):
                x0, x1 = sorted((n[1] * P, out_node[0] * P))
                y0, y1 = sorted((n[2] * P, out_node[1] * P))
                strap = kdb.Region(kdb.Box(um(x0 - 0.2), um(y0 - 0.2), um(x1 + 0.2), um(y1 + 0.2)))
                if (strap & (m3 + straps).sized(um(0.3))).is_empty():
                    pick = (n, axis, out_node)
                    straps += strap
                    break
            if pick:
                break
        if pick is None:
            raise ChimlaError(f"layout chimla_{info['topology']}: port {net} is walled in, no room for a met3 exit")
        out[net] = pick
    return out


def _draw_escape(sh, node, axis, out_node, x, y):
    """via2 on the port's met2, a met3 strap straight out of the cell, via2 + met2 pad on the node outside."""
    P = pitch()
    xp, yp = (node[1] + x) * P, (node[2] + y) * P
    xq, yq = (out_node[0] + x) * P, (out_node[1] + y) * P
    # full width out to both neighbours along the port's own wire: no notch beside the pad
    if axis == "h":
        sh.box("met2", xp - P, yp - 0.16, xp + P, yp + 0.16)
    else:
        sh.box("met2", xp - 0.16, yp - P, xp + 0.16, yp + P)
    sh.box("met2", xq - 0.16, yq - 0.185, xq + 0.16, yq + 0.185)
    for xx, yy in ((xp, yp), (xq, yq)):
        sh.square("via2", xx, yy, 0.2)
    sh.box("met3", min(xp, xq) - 0.2, min(yp, yq) - 0.2, max(xp, xq) + 0.2, max(yp, yq) + 0.2)
    return (1, out_node[0] + x, out_node[1] + y)


def _sa_pads(info: dict) -> set:
    """SA nodes drawn as full 0.32 µm pads (device contacts, vias), read from its GDS: an array wire ending on
    one needs no pad of its own, one ending on a thin wire does."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(info["gds"])
    top = ly.cell(info["cell"])
    P = round(pitch() * 1000)
    h = round(layout_tech()["grid"]["wire"] * 500) - 5
    out = set()
    for layer, gl in ((0, "met1"), (1, "met2")):
        reg = kdb.Region(top.begin_shapes_rec(ly.layer(*layout_tech()["layers"][gl]))).merged()
        for net, r in info["routes"].items():
            for n in r["nodes"]:
                if n[0] == layer:
                    box = kdb.Region(kdb.Box(n[1] * P - h, n[2] * P - h, n[1] * P + h, n[2] * P + h))
                    if (box - reg).is_empty():
                        out.add(tuple(n))
    return out


def _sa_access(info: dict):
    """Port trees and taken nodes of the SA in its own grid, from its JSON side file."""
    ports, taken = {}, set()
    for net, r in info["routes"].items():
        nodes = {tuple(n) for n in r["nodes"]}
        for l, c, rr in nodes:
            if l == 2:         # a via2 pad is longer than a wire: its met2 neighbours stay free
                taken |= {(1, c, rr), (1, c + 1, rr), (1, c - 1, rr), (1, c, rr + 1), (1, c, rr - 1)}
        low = {n for n in nodes if n[0] < 2}
        if net in SA_PORTS:
            ports[net] = low
        else:
            taken |= low
    return ports, taken


def _place_vref(leaves: dict, x0: int, height: int) -> list:
    """The VREF generator's leaves (decap, then the diode stack from VSS up) in columns under the SA column, right
    of the column periphery: each column fills up to `height` rows (the column periphery's) before the next
    starts, so the generator costs array width only when it does not fit under the SAs."""
    from .array import VREF_STACK, vref_node
    items = [("chimla_tcam_vdecap", {"VREF": "VREF", "VSS": "VSS"})]
    items += [("chimla_tcam_vdiode", {"A": vref_node(i + 1), "K": vref_node(i)}) for i in range(VREF_STACK)]
    out, x, y, w = [], x0, 0, 0
    for name, pmap in items:
        lf = leaves[name]
        if y and y + lf.rows > height:
            x, y, w = x + w + HGAP, 0, 0
        out.append((name, x, y, pmap, lf))
        y += lf.rows + VGAP
        w = max(w, lf.cols)
    return out


def generate(rows: int, cols: int, sa: str, png: Path | None = None, root: Path | None = None) -> dict:
    """Draw the array into a staging folder of this process and publish it as build/tcam/<r>x<c>_<sa>/<key>/
    (root replaces build/tcam/<r>x<c>_<sa>)."""
    from ..layout.cache import file_sha, publish, staging
    t0 = time.time()
    root = Path(root) if root is not None else build_root(rows, cols, sa)
    akey = _key(rows, cols, sa)
    stage = staging(root, akey)
    array.pins(rows, cols)
    text = array.array_netlist(rows, cols, sa)
    subs = parse_subckts(text)
    cellw = 30
    leaves = {}
    for name, width in (("chimla_tcam_cell", cellw), ("chimla_tcam_row", 20), ("chimla_tcam_col", cellw),
                        ("chimla_tcam_vdiode", cellw), ("chimla_tcam_vdecap", cellw)):
        devs = [d for d, _ in flat_devices(subs, name)]
        leaves[name] = build_leaf(name, pack_bands(devs, width), subs[name][0], EDGES[name], TAP_NETS.get(name))
    cell, rowp, colp = leaves["chimla_tcam_cell"], leaves["chimla_tcam_row"], leaves["chimla_tcam_col"]
    sa_info = _sa_info(sa, stage)
    sa_cols, sa_rows = sa_info["grid"]
    sa_ports, sa_taken = _sa_access(sa_info)
    sa_pads = _sa_pads(sa_info)
    sa_escape = _sa_escapes(sa_info, sa_ports, sa_taken)
    top = Shapes()

    cpitch = max(cell.cols, colp.cols) + HGAP
    rpitch = max(cell.rows, rowp.rows, sa_rows) + VGAP
    x_cell0 = rowp.cols + HGAP
    x_sa = x_cell0 + cols * cpitch

    def extent(gen):
        y_row0 = max([colp.rows] + [y + lf.rows for _, _, y, _, lf in gen]) + VGAP
        ncols = max([x_sa + sa_cols] + [x + lf.cols for _, x, _, _, lf in gen]) + HGAP  # room to reach SA pins
        return y_row0, ncols, y_row0 + rows * rpitch + 1
    # the generator's shelf height that costs the least array area
    gen = min((_place_vref(leaves, x_sa, h) for h in range(colp.rows, colp.rows + 40)),
              key=lambda g: extent(g)[1] * extent(g)[2])
    y_row0, ncols, nrows = extent(gen)
    insts = list(gen)   # (gds cell, col, row, {leaf port: global net}, leaf or None)
    for r in range(rows):
        y = y_row0 + r * rpitch
        insts.append(("chimla_tcam_row", 0, y, {"WE": "WE", "RSEL": f"RSEL{r}", "PREB": "PREB", "WL": f"WL{r}",
                                                "ML": f"ML{r}", "VDD": "VDD", "VSS": "VSS"}, rowp))
        for c in range(cols):
            insts.append(("chimla_tcam_cell", x_cell0 + c * cpitch, y,
                          {"BL1": f"BL1_{c}", "BL1N": f"BL1N_{c}", "BL0": f"BL0_{c}", "BL0N": f"BL0N_{c}",
                           "WL": f"WL{r}", "SL": f"SL{c}", "SLB": f"SLB{c}", "ML": f"ML{r}", "VDD": "VDD",
                           "VSS": "VSS"}, cell))
        insts.append((f"chimla_{sa}", x_sa, y, {k: v.format(r=r) for k, v in SA_PORTS.items()}, None))
    for c in range(cols):
        insts.append(("chimla_tcam_col", x_cell0 + c * cpitch, 0,
                      {"SE": "SE", "S1": f"S1_{c}", "S0": f"S0_{c}", "WE": "WE", "W1": f"W1_{c}", "W0": f"W0_{c}",
                       "SL": f"SL{c}", "SLB": f"SLB{c}", "BL1": f"BL1_{c}", "BL1N": f"BL1N_{c}", "BL0": f"BL0_{c}",
                       "BL0N": f"BL0N_{c}", "VDD": "VDD", "VSS": "VSS"}, colp))

    router = Router(ncols, nrows)
    groups, drawn, taken = {}, set(), set()
    for gcell, x, y, pmap, lf in insts:
        mv = lambda n: (n[0], n[1] + x, n[2] + y)                      # noqa: E731
        if lf is None:
            ports, used = sa_ports, sa_taken
            own = {n for s in sa_ports.values() for n in s}
            drawn |= {mv(n) for n in sa_pads}
        else:
            ports, used = lf.ports, lf.used
            own = {n for s in lf.ports.values() for n in s}
            drawn |= {mv(n) for n in lf.pads}
        extra = {}
        if lf is None:
            for p, (node, axis, out_node) in sa_escape.items():
                q = _draw_escape(top, node, axis, out_node, x, y)
                extra[p] = q
                drawn.add(q)
                taken |= {(1, q[1], q[2] + 1), (1, q[1], q[2] - 1)} - {q}
        for p, nodes in ports.items():
            net = pmap[p]
            g = {mv(n) for n in nodes} | ({extra[p]} if p in extra else set())
            groups.setdefault(net, []).append(g)
            for n in g:
                if router.owner.get(n, net) != net:
                    raise ChimlaError(f"layout {array.cell_name(rows, cols)}: {gcell} port {p} overlaps "
                                      f"{router.owner[n]}")
                router.owner[n] = net
        taken |= {mv(n) for n in used - own}
    router.blocked = taken - set(router.owner)
    try:
        routes = router.route(groups, iterations=40)
    except ChimlaError as e:
        raise ChimlaError(f"layout {array.cell_name(rows, cols)}: {e}") from None
    draw_routes(top, routes, set(drawn))

    P = pitch()
    labels = {}
    internal = [f"ML{r}" for r in range(rows)] + [f"WL{r}" for r in range(rows)]
    internal += [f"{n}{c}" for c in range(cols) for n in ("SL", "SLB")]
    for net in array.pins(rows, cols) + internal:
        nodes = routes[net][0] if net in routes else {n for g in groups.get(net, []) for n in g}
        cand = sorted(n for n in nodes if n[0] == 0)
        if not cand:
            raise ChimlaError(f"layout {array.cell_name(rows, cols)}: net {net} has no met1 node for its label")
        labels[net] = cand[0]
    name = array.cell_name(rows, cols)
    gds = stage / f"{name}.gds"
    flat = stage / f"{name}_flat.gds"
    _write(gds, flat, name, top, leaves, insts, labels, sa_info, rows, cols)
    used_all = taken | {n for rt in routes.values() for n in rt[0]} | {n for g in groups.values() for s in g
                                                                         for n in s}
    info = {"rows": rows, "cols": cols, "sa": sa, "cell": name, "gds": str(gds), "flat_gds": str(flat),
            "grid": [ncols, nrows], "pitch": P,
            "bbox_um": [0, 0, round(ncols * P, 3), round(nrows * P, 3)],
            "area_um2": round(ncols * P * nrows * P, 1),
            "cell_um": [round(cell.cols * P, 3), round(cell.rows * P, 3)],
            "cell_area_um2": round(cell.cols * P * cell.rows * P, 2),
            "cell_pitch_um": [round(cpitch * P, 3), round(rpitch * P, 3)],
            "sa_gds": sa_info["gds"], "sa_netlist_sha": sa_info.get("netlist_sha"),
            "labels": {k: list(v) for k, v in labels.items()},
            "routes": {n: sorted(map(list, rt[0])) for n, rt in routes.items()},
            "used": sorted(map(list, used_all)),
            "netlist_sha": _sha(text), "key": akey, "gds_sha256": file_sha(gds),
            "build_s": round(time.time() - t0, 1)}
    info = publish(stage, root / akey, info, f"{name}.json", name)
    if png is not None:
        from ..layout.png import render_png
        info["png"] = str(render_png(Path(info["gds"]), png, name, 800, 720))
    return info


def _write(gds, flat, name, top_sh, leaves, insts, labels, sa_info, rows, cols):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.read(sa_info["gds"])                       # brings chimla_<sa> and its latch, as drawn
    lmap = layout_tech()["layers"]
    idx = {k: ly.layer(*v) for k, v in lmap.items()}
    um = lambda v: round(v * 1000)                                         # noqa: E731

    def fill(cell, sh):
        for layer, rects in sh.rects.items():
            s = cell.shapes(idx[layer])
            for x1, y1, x2, y2 in rects:
                s.insert(kdb.Box(um(x1), um(y1), um(x2), um(y2)))
    cells = {}
    for lname, lf in leaves.items():
        cells[lname] = ly.create_cell(lname)
        fill(cells[lname], lf.shapes)
    sa_name = f"chimla_{sa_info['topology']}"
    if ly.cell(sa_name) is None:
        raise ChimlaError(f"layout {name}: {sa_info['gds']} holds no cell {sa_name}")
    cells[sa_name] = ly.cell(sa_name)
    top = ly.create_cell(name)
    fill(top, top_sh)
    P = pitch()
    for gcell, x, y, _, _ in insts:
        top.insert(kdb.CellInstArray(cells[gcell].cell_index(), kdb.Trans(um(x * P), um(y * P))))
    pin_names = set(array.pins(rows, cols))

    def label(cell):
        for net, (_, c, r) in labels.items():
            x, y = c * P, r * P
            if net in pin_names:
                cell.shapes(idx["met1_pin"]).insert(kdb.Box(um(x - 0.07), um(y - 0.07), um(x + 0.07), um(y + 0.07)))
                cell.shapes(idx["met1_pin"]).insert(kdb.Text(net, kdb.Trans(um(x), um(y))))
            cell.shapes(idx["met1_label"]).insert(kdb.Text(net, kdb.Trans(um(x), um(y))))
    label(top)
    ly.write(str(gds), gds_options())
    # flat copy: subcell texts dropped (eight SAs each label INP, OUTP...), the array's own labels kept
    top.flatten(-1, True)
    for li in ly.layer_indexes():
        s = top.shapes(li)
        texts = [sh for sh in s.each() if sh.is_text()]
        for t in texts:
            s.erase(t)
    label(top)
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        if ly.is_valid_cell_index(ci):
            ly.delete_cell(ci)
    ly.write(str(flat), gds_options())


def _sha(text: str) -> str:
    """The netlist and the generator's own code: a changed leaf or router rule redraws the array too."""
    h = hashlib.sha256(text.encode())
    for f in ("layout.py", "leaf.py"):
        h.update((Path(__file__).parent / f).read_bytes())
    return h.hexdigest()


def _key(rows, cols, sa) -> str:
    from ..layout.cache import key
    return key(_sha(array.array_netlist(rows, cols, sa)), _sa_sha(sa))


def current(rows, cols, sa, root: Path | None = None) -> dict:
    """The array layout, rebuilt when the array netlist, the SA layout or this generator changed."""
    from ..layout.cache import cached
    base = Path(root) if root is not None else build_root(rows, cols, sa)
    info = cached(base / _key(rows, cols, sa), f"{array.cell_name(rows, cols)}.json", "gds", "flat_gds")
    return info if info is not None else generate(rows, cols, sa, root=root)


def signoff(rows: int, cols: int, sa: str, info: dict | None = None, rc: bool = False) -> dict:
    """DRC of the hierarchical GDS, LVS and C extraction of the flat copy (and with rc, the R+C extraction and the
    metal R of every ML, SL and SLB); every step timed."""
    from . import signoff as so
    info = info or current(rows, cols, sa)
    res = {"cell": info["cell"], "area_um2": info["area_um2"], "cell_area_um2": info["cell_area_um2"],
           "bbox_um": info["bbox_um"], "times_s": {}}
    t = time.time()
    res.update(so.klayout_drc(info))
    res["times_s"]["drc"] = round(time.time() - t, 1)
    t = time.time()
    spice = so.extract_lvs(Path(info["flat_gds"]), info["cell"])
    res["lvs"] = so.netgen_lvs(spice, info)
    res["times_s"]["lvs"] = round(time.time() - t, 1)
    t = time.time()
    pex = so.extract_pex(Path(info["flat_gds"]), info["cell"], array.pins(rows, cols))
    res["pex"] = str(pex)
    res["ml_cap_ff"] = {f"ML{r}": so.total_cap_ff(pex, f"ML{r}") for r in range(rows)}
    res["times_s"]["pex"] = round(time.time() - t, 1)
    if rc:
        t = time.time()
        net = so.extract_rc(Path(info["flat_gds"]), info["cell"], array.pins(rows, cols))
        res["rc"] = {"netlist": str(net),
                     "ml_wire_ohm": max(so.wire_ohm(net, f"ML{r}") for r in range(rows)),
                     "sl_wire_ohm": max(so.wire_ohm(net, f"SL{c}") for c in range(cols)),
                     "slb_wire_ohm": max(so.wire_ohm(net, f"SLB{c}") for c in range(cols))}
        res["times_s"]["rc"] = round(time.time() - t, 1)
    res["clean"] = res["drc"] == 0 and res["lvs"]["match"]
    return res


def fault_signoff(info: dict, row: int, col: int) -> dict:
    """The ML<row>-SL<col> bridge planted in a copy of the clean layout; LVS and extraction of that copy."""
    from . import signoff as so
    from .fault import plant_ml_sl
    bad = plant_ml_sl(info, row, col)
    flat = Path(bad["flat_gds"])
    spice = so.extract_lvs(flat, info["cell"])
    lvs = so.netgen_lvs(spice, {**info, **bad})
    pex = so.extract_pex(flat, info["cell"], array.pins(info["rows"], info["cols"]))
    return {"lvs": lvs, "pex": str(pex)}
