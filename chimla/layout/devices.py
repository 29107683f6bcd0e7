"""Device templates on the routing grid: a MOS transistor with fingers, and a substrate/well tap.

A template is placed at a grid column and a band: its source/drain contacts land on grid nodes of the band's
contact row (row0) and its gate contacts on the band's gate row, so the router sees every terminal as a met1 node.

    gate row   .  [G]    .  [G]    .        poly pads + licon + li jog to a grid column
               |   |     |   |     |
    row0      [S]  |    [D]  |    [S]       one diffusion, licon column per S/D, li strap, mcon on row0
"""
import math
from dataclasses import dataclass, field

from ..errors import ChimlaError
from .tech import pitch, rule


@dataclass
class Mos:
    name: str
    kind: str                 # 'n' or 'p'
    w: float                  # total width, µm
    l: float
    nf: int
    nets: dict                # {'d': net, 'g': net, 's': net}
    flip: bool = False        # drain on the left (mirror image)
    gate_right: bool = False  # gate contacts on the column right of each gate (left otherwise)
    pins: list = field(default_factory=list)
    top_pin: str = ""         # 'd' or 's' (opt-in, floorplan 'top_pins'): that terminal's contact sits at the top
                              # of its li strap, the grid row below the gate row, instead of on the S/D row

    def __post_init__(self):
        for what, v in (("W", self.w), ("L", self.l)):
            if abs(v * 200 - round(v * 200)) > 1e-6 or (what == "L" and abs(v * 100 - round(v * 100)) > 1e-6):
                raise ChimlaError(f"layout {self.name}: {what}={v} µm is off the drawing grid")
        if self.w / self.nf < 0.42 - 1e-9:
            raise ChimlaError(f"layout {self.name}: finger width {self.w / self.nf:.3f} µm below 0.42 µm")

    @property
    def wf(self) -> float:
        return round(self.w / self.nf, 4)

    @property
    def k(self) -> int:
        """Grid columns from one S/D contact to the next: the gate and its licon clearances must fit."""
        need = self.l + 2 * rule("licon_gate") + rule("licon")
        return max(1, math.ceil(need / pitch() - 1e-9))

    @property
    def ncols(self) -> int:
        return self.nf * self.k + 1

    def term_nets(self) -> list:
        order = ("d", "s") if self.flip else ("s", "d")
        return [self.nets[order[i % 2]] for i in range(self.nf + 1)]

    def diff_top(self) -> float:
        """Height of the diffusion top above the contact row."""
        return -self.diff_below() + self.wf

    @staticmethod
    def diff_below() -> float:
        return rule("licon") / 2 + rule("diff_licon")

    def draw(self, sh, col0: int, row0: int, grow: int):
        """Draw at grid column col0, contact row row0, gate row grow; return [(net, node)]."""
        P = pitch()
        lic = rule("licon")
        y0, yg = row0 * P, grow * P
        xt = [(col0 + i * self.k) * P for i in range(self.nf + 1)]
        nets = self.term_nets()
        pins = []
        dbot = y0 - self.diff_below()
        dtop = dbot + self.wf
        sh.box("diff", xt[0] - self.diff_below(), dbot, xt[-1] + self.diff_below(), dtop)
        enc = rule("impl_enc")
        sh.box("nsdm" if self.kind == "n" else "psdm", xt[0] - self.diff_below() - enc, dbot - enc,
               xt[-1] + self.diff_below() + enc, dtop + enc)
        n_lic = max(1, int(math.floor((self.wf - 2 * rule("diff_licon") - lic) / rule("licon_pitch") + 1e-9)) + 1)
        for i, x in enumerate(xt):
            for m in range(n_lic):
                sh.square("licon", x, y0 + m * rule("licon_pitch"), lic)
            top = max(y0 + (n_lic - 1) * rule("licon_pitch") + lic / 2 + rule("li_ext"), y0 + 0.17)
            sh.box("li", x - lic / 2, y0 - 0.17, x + lic / 2, top)
            r = 0
            if self.top_pin and nets[i] == self.nets[self.top_pin]:
                # a tall device's drain leaves from the top of its strap: its wire starts near the next band
                r = max(0, int(math.floor((top - y0 - rule("mcon") / 2) / P + 1e-9)))
            sh.square("mcon", x, y0 + r * P, rule("mcon"))
            pins.append((nets[i], (0, col0 + i * self.k, row0 + r)))
        pad_x = lic / 2 + rule("poly_licon_x")
        pad_y = lic / 2 + rule("poly_licon_y")
        xgs = []
        for j in range(self.nf):
            xg = xt[j] + self.k * P / 2
            cg = col0 + j * self.k + ((self.k + 1) // 2 if self.gate_right else self.k // 2)
            xc = cg * P
            # the gate runs up to the gate row and widens there into a pad centred on a grid column, so the
            # licon, li and mcon stack sits on a routing node and neighbouring pads keep the poly space
            sh.box("poly", xg - self.l / 2, dbot - rule("poly_ext"), xg + self.l / 2, yg + pad_y)
            sh.box("poly", min(xg - self.l / 2, xc - pad_x), yg - pad_y, max(xg + self.l / 2, xc + pad_x), yg + pad_y)
            sh.square("licon", xc, yg, lic)
            sh.box("li", xc - lic / 2, yg - 0.17, xc + lic / 2, yg + 0.17)
            sh.square("mcon", xc, yg, rule("mcon"))
            pins.append((self.nets["g"], (0, cg, grow)))
            xgs.append(xc)
        if self.nf > 1:          # one poly comb: fingers of one gate, and no poly space to keep between pads
            sh.box("poly", xgs[0], yg - pad_y, xgs[-1], yg + pad_y)
        self.pins = pins
        return pins, xgs


@dataclass
class Tap:
    """Substrate tap (kind 'n' band: p+ tap to VSS) or n-well tap (kind 'p' band: n+ tap to VDD)."""
    name: str
    kind: str
    net: str
    ncols: int = 1

    def diff_top(self) -> float:
        return rule("licon") / 2 + rule("tap_enc")

    def draw(self, sh, col0: int, row0: int, grow: int):
        P = pitch()
        x, y = col0 * P, row0 * P
        half = rule("licon") / 2 + rule("tap_enc")
        sh.box("tap", x - half, y - half, x + half, y + half)
        enc = half + rule("impl_enc")
        sh.box("psdm" if self.kind == "n" else "nsdm", x - enc, y - enc, x + enc, y + enc)
        sh.square("licon", x, y, rule("licon"))
        sh.box("li", x - rule("licon") / 2, y - 0.17, x + rule("licon") / 2, y + 0.17)
        sh.square("mcon", x, y, rule("mcon"))
        return [(self.net, (0, col0, row0))], []
