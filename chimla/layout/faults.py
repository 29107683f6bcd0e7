"""Planted faults, made from the clean layout into <its folder>/p<pid>/faults/<fault>[_<params>]/ (never
committed; one folder per process, see cache.py).

    poly_space   a poly shape pushed to `space` µm (0.15) from its neighbour (poly.2: 0.21) -> DRC error
    short        OUTP joined to OUTN through a met3 bridge                               -> LVS mismatch
    open         one met1/met2 segment of INP cut                                        -> LVS mismatch
    width        device `device` (M3, the tail) drawn `extra` µm (0.1) wider than its W  -> LVS property error
"""
import json
import shutil
from pathlib import Path

from ..errors import ChimlaError
from .cache import workdir
from .generate import gds_options
from .tech import layout_tech, pitch, rule

FAULTS = ("poly_space", "short", "open", "width")
PARAMS = {"poly_space": {"space": 0.15}, "width": {"device": "M3", "extra": 0.1}}


def _load(info):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(info["gds"])
    top = ly.cell(info["cell"])
    if top is None:
        raise ChimlaError(f"fault {info['cell']}: cell missing from {info['gds']}")
    return kdb, ly, top


def _lay(ly, name):
    return ly.layer(*layout_tech()["layers"][name])


def _um(kdb, x1, y1, x2, y2):
    return kdb.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def plant(info: dict, fault: str, **params) -> Path:
    if fault not in FAULTS:
        raise ChimlaError(f"fault: unknown fault '{fault}': choose one of {', '.join(FAULTS)}")
    unknown = set(params) - set(PARAMS.get(fault, {}))
    if unknown:
        raise ChimlaError(f"fault {fault}: no parameter {', '.join(sorted(unknown))}")
    kdb, ly, top = _load(info)
    getattr(_Faults, fault)(kdb, ly, top, info, **{**PARAMS.get(fault, {}), **params})
    d = workdir(Path(info["gds"]).parent) / "faults" / "_".join([fault, *(f"{params[k]}" for k in sorted(params))])
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    out = d / Path(info["gds"]).name
    ly.write(str(out), gds_options())
    return out


def _toward(kdb, a, b, gap):
    """Box filling from edge a toward the parallel edge b, stopping gap dbu short of b."""
    if a.dx() == 0:
        xa, xb = a.p1.x, b.p1.x
        lo = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
        hi = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
        end = xb - gap if xb > xa else xb + gap
        return kdb.Box(min(xa, end), lo, max(xa, end), hi)
    ya, yb = a.p1.y, b.p1.y
    lo = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
    hi = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
    end = yb - gap if yb > ya else yb + gap
    return kdb.Box(lo, min(ya, end), hi, max(ya, end))


class _Faults:
    @staticmethod
    def poly_space(kdb, ly, top, info, space):
        gap = round(space * 1000)
        if gap <= 0 or gap % 5:
            raise ChimlaError(f"fault {info['cell']}: poly space {space} µm is not a positive multiple of 5 nm")
        poly = kdb.Region(top.begin_shapes_rec(_lay(ly, "poly"))).merged()
        keep = (kdb.Region(top.begin_shapes_rec(_lay(ly, "diff")))
                + kdb.Region(top.begin_shapes_rec(_lay(ly, "licon"))))
        box = None
        # dbu: the nearest poly pairs first (0.4 µm); a sparser cell looks further. Filler kept clear of
        # diffusion and contacts and at least a poly width (0.15) thick, so that only poly.2 can fire
        for reach in (400, 600, 800):
            for ep in poly.space_check(reach).each():
                if box is None and gap < ep.first.distance_abs(ep.second.p1):
                    free = (kdb.Region(_toward(kdb, ep.first, ep.second, gap)) - keep.sized(100)).merged()
                    pieces = sorted((p.bbox() for p in free.each()), key=lambda b: -b.area())
                    if pieces and pieces[0].height() >= 150 and pieces[0].width() >= 150:
                        box = pieces[0]
            if box is not None:
                break
        if box is None:
            raise ChimlaError(f"fault {info['cell']}: no clear poly pair for a {space} µm spacing")
        top.shapes(_lay(ly, "poly")).insert(box)

    @staticmethod
    def short(kdb, ly, top, info):
        P = pitch()
        used = {tuple(n) for r in info["routes"].values() for n in r["nodes"]}

        def spot(net):
            for n in info["routes"][net]["nodes"]:
                if n[0] == 0 and (1, n[1], n[2]) not in used and (2, n[1], n[2]) not in used:
                    return n[1] * P, n[2] * P
            raise ChimlaError(f"fault {info['cell']}: no free spot above {net} for the short")
        pts = [spot("OUTP"), spot("OUTN")]
        for x, y in pts:
            top.shapes(_lay(ly, "met1")).insert(_um(kdb, x - 0.16, y - 0.16, x + 0.16, y + 0.16))
            top.shapes(_lay(ly, "via1")).insert(_um(kdb, x - 0.075, y - 0.075, x + 0.075, y + 0.075))
            top.shapes(_lay(ly, "met2")).insert(_um(kdb, x - 0.185, y - 0.185, x + 0.185, y + 0.185))
            top.shapes(_lay(ly, "via2")).insert(_um(kdb, x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        (x1, y1), (x2, y2) = pts
        m3 = _lay(ly, "met3")
        top.shapes(m3).insert(_um(kdb, min(x1, x2) - 0.2, y1 - 0.2, max(x1, x2) + 0.2, y1 + 0.2))
        top.shapes(m3).insert(_um(kdb, x2 - 0.2, min(y1, y2) - 0.2, x2 + 0.2, max(y1, y2) + 0.2))

    @staticmethod
    def open(kdb, ly, top, info):
        P = pitch()
        w = layout_tech()["grid"]["wire"]
        for a, b in info["routes"]["INP"]["edges"]:
            if a[0] == b[0] and a[0] < 2:
                break
        else:
            raise ChimlaError(f"fault {info['cell']}: INP has no wire segment to cut")
        layer = _lay(ly, "met1" if a[0] == 0 else "met2")
        (xa, ya), (xb, yb) = sorted([(a[1] * P, a[2] * P), (b[1] * P, b[2] * P)])
        if ya == yb:
            cut = _um(kdb, xa + w / 2, ya - w, xb - w / 2, ya + w)
        else:
            cut = _um(kdb, xa - w, ya + w / 2, xa + w, yb - w / 2)
        reg = kdb.Region(top.shapes(layer)) - kdb.Region(cut)
        top.shapes(layer).clear()
        top.shapes(layer).insert(reg)

    @staticmethod
    def width(kdb, ly, top, info, device, extra):
        P = pitch()
        # a device with no mirror twin (the tail M3, the keeper MKR): with a widened input device netgen may
        # pair the halves the other way round and report a pin swap instead of the property error
        if device not in info["devices"] or info["devices"][device]["cell"] != "top":
            raise ChimlaError(f"fault {info['cell']}: no device {device} in the top cell")
        d = info["devices"][device]
        below = rule("licon") / 2 + rule("diff_licon")
        x1 = d["col"] * P - below
        x2 = (d["col"] + d["ncols"] - 1) * P + below
        ytop = d["row0"] * P - below + d["wf"]
        top.shapes(_lay(ly, "diff")).insert(_um(kdb, x1, ytop - 0.01, x2, ytop + extra))
        enc = rule("impl_enc")
        impl = "nsdm" if d["kind"] == "n" else "psdm"
        top.shapes(_lay(ly, impl)).insert(_um(kdb, x1 - enc, ytop, x2 + enc, ytop + extra + enc))


def fault_info(info: dict, gds: Path) -> dict:
    out = dict(info)
    out["gds"] = str(gds)
    return out
