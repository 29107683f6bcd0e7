"""A small PNG of a cell, drawn with the kit's layer colours (sky130A.lyp) by KLayout's LayoutView."""
from pathlib import Path

from ..errors import ChimlaError


def render_png(gds: Path, png: Path, cell: str, width: int = 640, height: int = 640) -> Path:
    try:
        import klayout.lay as klay
    except ImportError as e:            # pragma: no cover - the pip module ships lay since 0.28
        raise ChimlaError(f"png {cell}: klayout.lay unavailable ({e})")
    from .tools import kit_file
    lyp = kit_file("klayout/tech/sky130A.lyp", "png", cell)
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png
