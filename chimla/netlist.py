"""Render the SPICE templates of the three rivals (and the bench decks) from the sizes YAML."""
from pathlib import Path

import jinja2
import yaml

from . import ROOT, TOPOLOGIES
from .errors import ChimlaError
from .pdk import tech

TEMPLATES = Path(__file__).resolve().parent / "templates"
SIZES = ROOT / "sizes"

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                          trim_blocks=True, lstrip_blocks=True)


def check_topology(topology: str) -> str:
    if topology not in TOPOLOGIES:
        raise ChimlaError(f"unknown topology '{topology}': choose one of {', '.join(TOPOLOGIES)}")
    return topology


def sizes_path(topology: str) -> Path:
    return SIZES / f"{topology}.yaml"


def load_sizes(topology: str, sizes_file=None) -> dict:
    path = Path(sizes_file) if sizes_file else sizes_path(check_topology(topology))
    if not path.is_file():
        raise ChimlaError(f"no sizes for {topology}: run 'chimla size --topology {topology}' first ({path})")
    data = yaml.safe_load(path.read_text())
    return data["devices"]


def mos(d) -> str:
    """W, L, nf and the drain/source junction geometry of a MOS card.

    Without ad/as/pd/ps the models put no junction capacitance on the drains, and the schematic would
    under-estimate Cp against the extracted layout. Diffusion 0.29 µm deep beside each gate finger, the
    outer ones unshared: the usual SKY130 schematic convention. LVS ignores these four (sky130A_setup.tcl).
    """
    w, l, nf = d["w"], d["l"], int(d.get("nf", 1))
    outer = (nf + 1) // 2
    ad = round(outer * w / nf * 0.29, 4)
    pd = round(2 * outer * (w / nf + 0.29), 4)
    return f"W={w} L={l} nf={nf} ad={ad} as={ad} pd={pd} ps={pd}"


def render(template: str, **ctx) -> str:
    dev = tech()["devices"]
    return _env.get_template(template).render(nfet=dev["nfet"], pfet=dev["pfet"], mim=dev["mim"], mos=mos, **ctx)


def cell_netlist(topology: str, devices: dict) -> str:
    """The subcircuit chimla_<topology> (with the shared latch), as benches and LVS both use it."""
    return render(f"{check_topology(topology)}.spice.j2", d=_Dot(devices))


class _Dot(dict):
    """Lets templates write d.M1.w for devices['M1']['w']."""
    def __getattr__(self, name):
        try:
            v = self[name]
        except KeyError:
            raise AttributeError(name) from None
        return _Dot(v) if isinstance(v, dict) else v
