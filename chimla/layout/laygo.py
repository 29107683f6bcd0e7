"""laygo2 side of the generator: the project's device templates wrapped as laygo2 UserDefinedTemplates, one
PlacementGrid on the routing pitch, and laygo2 Designs (one per GDS cell) that hold the placed instances.

laygo2 0.6.9 ships no SKY130 technology; this module is the project's small one. Layer names are the keys of
tech/sky130_layout.yaml (purpose 'drawing'), coordinates are integer nanometres as laygo2 expects.
laygo2 places; it does not route automatically, so the maze router (router.py) draws the wires and
klayout.db writes the GDS (write_gds in generate.py).
"""
import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .tech import Shapes, pitch

NM = 1000


def placement_grid() -> PlacementGrid:
    p = round(pitch() * NM)
    return PlacementGrid(name="chimla_pg", vgrid=OneDimGrid(name="x", scope=[0, p], elements=[0]),
                         hgrid=OneDimGrid(name="y", scope=[0, p], elements=[0]))


def _draw_local(params):
    """Draw the device at grid node (0, 0) with its gate row g rows up: local shapes and pins."""
    sh = Shapes()
    pins, _ = params["dev"].draw(sh, 0, 0, params["g"])
    return sh, pins


def _pins(params):
    _, pins = _draw_local(params)
    P = round(pitch() * NM)
    half = 70
    return {f"{net}_{i}": Pin(xy=[[c * P - half, r * P - half], [c * P + half, r * P + half]],
                              layer=["met1", "pin"], netname=net)
            for i, (net, (_, c, r)) in enumerate(pins)}


def _bbox(params):
    sh, _ = _draw_local(params)
    b = sh.bbox()
    return np.array([[round(b[0] * NM), round(b[1] * NM)], [round(b[2] * NM), round(b[3] * NM)]])


def _generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
    sh, _ = _draw_local(params)
    elems = {}
    for layer, rects in sh.rects.items():
        for i, (x1, y1, x2, y2) in enumerate(rects):
            elems[f"{layer}_{i}"] = Rect(xy=[[round(x1 * NM), round(y1 * NM)], [round(x2 * NM), round(y2 * NM)]],
                                         layer=[layer, "drawing"])
    b = _bbox(params)
    return VirtualInstance(name=name, libname="chimla", cellname=params["dev"].name, xy=np.array([0, 0]),
                           native_elements=elems, shape=np.array([1, 1]) if shape is None else shape,
                           pitch=pitch, unit_size=b[1] - b[0], pins=_pins(params), transform=transform,
                           params=params)


DEVICE_TEMPLATE = UserDefinedTemplate(bbox_func=_bbox, pins_func=_pins, generate_func=_generate,
                                      name="chimla_device")


def place_device(design: Design, grid: PlacementGrid, dev, col: int, row0: int, grow: int):
    """Generate the device's VirtualInstance and place it at grid [col, row0]."""
    inst = DEVICE_TEMPLATE.generate(name=dev.name, params={"dev": dev, "g": grow - row0})
    design.place(inst=inst, grid=grid, mn=[col, row0])
    return inst


def to_shapes(design: Design, sh: Shapes):
    """Flatten a laygo2 Design's virtual instances into Shapes (µm); return [(net, node)] of their pins."""
    P = round(pitch() * NM)
    pins = []
    for inst in design.virtual_instances.values():
        for elem in inst.native_elements.values():
            lo, hi = inst.get_element_position(elem)
            sh.box(elem.layer[0], lo[0] / NM, lo[1] / NM, hi[0] / NM, hi[1] / NM)
        for pin in inst.pins.values():
            cx, cy = (pin.xy[0] + pin.xy[1]) / 2
            pins.append((inst.name, pin.netname, (0, int(round(cx / P)), int(round(cy / P)))))
    return pins
