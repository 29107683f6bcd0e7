"""Planted layout fault: ML<row> shorted to SL<col> by a met3 bridge, made from the clean array layout into
<its folder>/p<pid>/fault_ml<row>_sl<col>/ (never committed; one folder per process, chimla/layout/cache.py).
Both GDS copies get the bridge, so the DRC copy and the extraction copy show the same fault.

The bridge lands on a met1 node of each net that has no metal above it (met2 and met3 free), through a
via1/met2/via2 stack, or on a met2 node with met3 free above (via2), so it joins exactly those two nets.
"""
import json
import shutil
from pathlib import Path

from ..errors import ChimlaError
from ..layout.cache import workdir
from ..layout.generate import gds_options
from ..layout.tech import layout_tech, pitch


def plant_ml_sl(info: dict, row: int, col: int) -> dict:
    import klayout.db as kdb
    if not (0 <= row < info["rows"] and 0 <= col < info["cols"]):
        raise ChimlaError(f"fault {info['cell']}: ML{row}-SL{col} is outside the {info['rows']}x{info['cols']} array")
    P = pitch()
    used = {tuple(n) for n in info["used"]}

    def spot(net, near=None):
        nodes = [tuple(n) for n in info["routes"].get(net, [])]
        others = used - set(nodes)
        near4 = ((1, 0), (-1, 0), (0, 1), (0, -1))
        free = [n for n in nodes if n[0] == 0 and (1, n[1], n[2]) not in used
                and not any((1, n[1] + dc, n[2] + dr) in used for dc, dr in near4)]
        # a net routed on met2 (the ML beside some SAs' wiring): land on its met2 where met3 is free and no
        # other net's met2 is next door (the via2 pad must keep its spacing)
        free += [n for n in nodes if n[0] == 1 and (2, n[1], n[2]) not in used
                 and not any((1, n[1] + dc, n[2] + dr) in others for dc, dr in near4)]
        if not free:
            raise ChimlaError(f"fault {info['cell']}: no free spot above {net} for the short")
        if near is not None:
            free.sort(key=lambda n: abs(n[1] - near[1]) + abs(n[2] - near[2]))
        return free[0]
    a = spot(f"SL{col}")
    b = spot(f"ML{row}", a)
    d = workdir(Path(info["gds"]).parent) / f"fault_ml{row}_sl{col}"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    lay = layout_tech()["layers"]
    um = lambda v: round(v * 1000)                                         # noqa: E731
    out = dict(info)
    for key in ("gds", "flat_gds"):
        ly = kdb.Layout()
        ly.read(info[key])
        top = ly.cell(info["cell"])
        L = lambda name: ly.layer(*lay[name])                              # noqa: E731
        for n in (a, b):
            x, y = n[1] * P, n[2] * P
            if n[0] == 0:
                top.shapes(L("via1")).insert(kdb.Box(um(x - 0.075), um(y - 0.075), um(x + 0.075), um(y + 0.075)))
            top.shapes(L("met2")).insert(kdb.Box(um(x - 0.185), um(y - 0.185), um(x + 0.185), um(y + 0.185)))
            top.shapes(L("via2")).insert(kdb.Box(um(x - 0.1), um(y - 0.1), um(x + 0.1), um(y + 0.1)))
        (x1, y1), (x2, y2) = (a[1] * P, a[2] * P), (b[1] * P, b[2] * P)
        m3 = top.shapes(L("met3"))
        m3.insert(kdb.Box(um(min(x1, x2) - 0.2), um(y1 - 0.2), um(max(x1, x2) + 0.2), um(y1 + 0.2)))
        m3.insert(kdb.Box(um(x2 - 0.2), um(min(y1, y2) - 0.2), um(x2 + 0.2), um(max(y1, y2) + 0.2)))
        path = d / Path(info[key]).name
        ly.write(str(path), gds_options())
        out[key] = str(path)
    (d / f"{info['cell']}.json").write_text(json.dumps({k: out[k] for k in ("gds", "flat_gds", "cell")}))
    return out
