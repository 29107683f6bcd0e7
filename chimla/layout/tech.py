"""The layout technology: layer map, routing grid and drawn rules from tech/sky130_layout.yaml."""
from collections import defaultdict
from functools import lru_cache

import yaml

from .. import ROOT

DBU = 0.001          # µm per database unit
GRID = 0.005         # µm: the SKY130 manufacturing grid; every drawn edge sits on it (offgrid rules check it)


@lru_cache(maxsize=1)
def layout_tech() -> dict:
    with open(ROOT / "tech" / "sky130_layout.yaml") as f:
        return yaml.safe_load(f)


def pitch() -> float:
    return layout_tech()["grid"]["pitch"]


def rule(name: str) -> float:
    return layout_tech()["rules"][name]


def snap(v: float) -> float:
    """Round to the 5 nm grid (float noise from products of the pitch)."""
    return round(round(v / GRID) * GRID, 4)


class Shapes:
    """Rectangles per layer, in µm; texts for pins. One per GDS cell."""

    def __init__(self):
        self.rects = defaultdict(list)
        self.texts = []           # (layer, text, x, y)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.rects[layer].append((x1, y1, x2, y2))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def text(self, layer, s, x, y):
        self.texts.append((layer, s, snap(x), snap(y)))

    def bbox(self):
        xs = [r for rs in self.rects.values() for r in rs]
        if not xs:
            return (0, 0, 0, 0)
        return (min(r[0] for r in xs), min(r[1] for r in xs), max(r[2] for r in xs), max(r[3] for r in xs))
