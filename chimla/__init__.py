"""Chimla: match-line sense amplifiers for SKY130 ternary CAMs, sized, simulated and signed off."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOPOLOGIES = ("strongarm", "doubletail", "dynbias")
