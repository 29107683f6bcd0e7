"""Column placement of one band around the common mirror axis (column 0 here; the caller shifts it).

Neighbours share a source/drain column when the nets and finger widths allow it. Gate pads of different
devices must stay two columns apart (poly space 0.21 µm between 0.27 µm pads), which fixes on which side of its
gate each device takes its pad.
"""
from ..errors import ChimlaError
from .tech import rule


def pad_cols(dev, col):
    k = dev.k
    off = (k + 1) // 2 if dev.gate_right else k // 2
    return {col + j * k + off for j in range(dev.nf)}


def _pads_clear(a, ca, b, cb):
    return min(abs(x - y) for x in pad_cols(a, ca) for y in pad_cols(b, cb)) >= 2


def _face(dev, side, net):
    for flip in (False, True):
        dev.flip = flip
        if dev.term_nets()[side] == net:
            return True
    dev.flip = False
    return False


class Side:
    """Devices packed outward from an edge: direction -1 (leftward) or +1 (rightward)."""

    def __init__(self, edge, direction, locked=()):
        self.edge = edge                   # outermost used column so far (None: nothing yet)
        self.dir = direction
        self.last = None                   # (dev, col) of the outermost device, may share with the next one
        self.locked = set(locked)          # devices whose gate side may not change

    def add(self, dev, share_ok=True):
        gap = int(rule("device_gap"))
        n = dev.ncols
        if self.last is not None and share_ok:
            prev, pcol = self.last
            shared = pcol if self.dir < 0 else pcol + prev.ncols - 1
            want = prev.term_nets()[0 if self.dir < 0 else -1]
            if abs(prev.wf - dev.wf) < 1e-9 and _face(dev, -1 if self.dir < 0 else 0, want):
                col = shared - n + 1 if self.dir < 0 else shared
                for g_new in (self.dir > 0, self.dir < 0):     # outer pad side first
                    for g_prev in ((prev.gate_right,) if prev.name in self.locked else
                                   (prev.gate_right, not prev.gate_right)):
                        dev.gate_right, old = g_new, prev.gate_right
                        prev.gate_right = g_prev
                        if _pads_clear(dev, col, prev, pcol):
                            self.locked.add(prev.name)
                            return self._put(dev, col)
                        prev.gate_right = old
        dev.gate_right = self.dir > 0          # pads on the outer side
        if self.edge is None:
            col = -n + 1 if self.dir < 0 else 0
        else:
            col = self.edge - gap - n + 1 if self.dir < 0 else self.edge + gap
        return self._put(dev, col)

    def _put(self, dev, col):
        self.last = (dev, col)
        self.edge = col if self.dir < 0 else col + dev.ncols - 1
        return col


def place_band(band, devs, latch, swap, mirror_net, split=0):
    """Columns (axis = 0) for one band. devs: name -> Mos of the top cell; latch: name -> Mos of the latch.
    The first `split` singles go left of the mirrored part, the others right. Returns [(dev, col, cell)]."""
    out = []
    left = Side(None, -1)
    center = band.get("center")
    if center == "LATCH":
        from .floorplan import LATCH_N, LATCH_P
        names = LATCH_N if band["kind"] == "n" else LATCH_P
        l_dev, r_dev = (latch[names[1]], latch[names[0]]) if swap else (latch[names[0]], latch[names[1]])
        inward = "d" if band["kind"] == "n" else "s"
        _face(l_dev, -1, l_dev.nets[inward])
        _face(r_dev, 0, r_dev.nets[inward])
        l_dev.gate_right, r_dev.gate_right = False, True
        share = (band["kind"] == "p" and abs(l_dev.wf - r_dev.wf) < 1e-9
                 and l_dev.term_nets()[-1] == r_dev.term_nets()[0])
        lc = -l_dev.ncols + 1 if share else -l_dev.ncols
        rc = 0 if share else 1
        if not _pads_clear(l_dev, lc, r_dev, rc):
            raise ChimlaError(f"layout: latch {band['kind']} half: gate pads collide")
        out += [(l_dev, lc, "latch"), (r_dev, rc, "latch")]
        left = Side(lc, -1)                     # nothing shares with the latch: it is another cell
    elif center is not None:
        # a single device whose axis net (the pair's tail) lands on the axis column; the pairs keep clear of
        # it on both sides as if it were as wide to the left as to the right
        name, net = center
        dev = devs[name]
        if not _face(dev, 0, net):
            raise ChimlaError(f"layout: centre device {name} has no terminal on {net}")
        dev.gate_right = False          # with one-column gates the pad sits on the axis too
        out.append((dev, 0, "top"))
        left = Side(-(dev.ncols - 1), -1)
    pairs = band.get("pairs", [])
    outward = band.get("outward", {})          # left device -> terminal key ('d' or 's') on its outer side
    for i, (ln, rn) in enumerate(pairs):
        L, R = devs[ln], devs[rn]
        for key in ("d", "g", "s"):
            if mirror_net(L.nets[key]) != R.nets[key]:
                raise ChimlaError(f"layout: {ln} and {rn} are not mirror images ({key}: {L.nets[key]}, "
                                  f"{R.nets[key]})")
        if i == 0 and center is None:
            # the first pair may share the axis column (the input pair's tail)
            common = set(L.term_nets()) & {R.nets["d"], R.nets["s"]}
            axis = [n for n in common if mirror_net(n) == n]
            if axis and abs(L.wf - R.wf) < 1e-9 and _face(L, -1, axis[0]):
                L.gate_right = False
                left._put(L, -L.ncols + 1)
                left.locked.add(L.name)
            else:
                left.edge = 1                   # axis column left free: L ends at -1, its image starts at +1
                left.add(L, share_ok=False)
        elif ln in outward:
            # the floorplan turns this terminal away from the axis: a drain that must leave the pair's
            # region without crossing the input wiring between the pairs
            # (an even finger count puts the drain in the middle: both ends are sources, nothing to turn)
            left.add(L, share_ok=False)
            _face(L, 0, L.nets[outward[ln]])
        else:
            left.add(L, share_ok=center is None or i > 0)
        out.append((L, left.last[1], "top"))
    # mirror the left devices of the pairs onto the right
    right_edge = max([c + d.ncols - 1 for d, c, _ in out] + [0, -left.edge if pairs and left.edge else 0])
    for ln, rn in pairs:
        L, R = devs[ln], devs[rn]
        lcol = next(c for d, c, _ in out if d is L)
        _face(R, 0, mirror_net(L.term_nets()[-1]))
        R.gate_right = not L.gate_right
        rcol = -(lcol + L.ncols - 1)
        out.append((R, rcol, "top"))
        right_edge = max(right_edge, rcol + R.ncols - 1)
    rs = Side(right_edge, +1)            # singles never share with a pair device: its image would not
    singles = band.get("singles", [])
    for name in singles[split:]:
        col = rs.add(devs[name])
        out.append((devs[name], col, "top"))
    ls = Side(min(c for _, c, _ in out), -1)
    for name in reversed(singles[:split]):
        col = ls.add(devs[name])
        out.append((devs[name], col, "top"))
    return out
