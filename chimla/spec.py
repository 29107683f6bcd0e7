"""The specification table (spec/mlsa.yaml): loading, validation and checking a figure against a row."""
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import yaml

from .errors import ChimlaError

ROW_FIELDS = ("title", "brief_limit", "limit", "unit", "sense", "conditions", "verdict")
CONDITION_FIELDS = ("vdd_v", "vdd_tolerance", "f_strobe_hz", "c_ml_f", "vref_v", "vcm_range_v",
                    "dvin_delay_v", "c_load_f", "temp_c", "t_search_s", "cells_per_row")
ROWS = ("noise", "offset", "delay", "energy", "kickback", "area", "margin")
VIEWS = ("schematic", "extracted")


@dataclass(frozen=True)
class Row:
    key: str
    title: str
    brief_limit: float
    limit: float
    unit: str
    sense: str
    conditions: str
    verdict: str
    reason: str = ""

    def met(self, value) -> bool:
        """The one verdict every gate uses. A figure that is absent (None), not a number, NaN or infinite meets
        no row: the benches return NaN or inf for a wrong or missing decision, and an infinity on the passing
        side (-inf delay, +inf margin in σ) is no measurement either, only a division by a zero σ or a failed
        fit. At the limit itself the row holds (≤ / ≥)."""
        if not isinstance(value, numbers.Real) or isinstance(value, bool):
            return False
        v = float(value)
        if not math.isfinite(v):
            return False
        return v <= self.limit if self.sense == "max" else v >= self.limit

    # older name, still called by the benches: it must never disagree with met()
    passes = met

    def judge(self, values) -> bool | None:
        """One row over several corners; None stands for a corner where the figure was not measured.
        False when any measured figure misses the row (a definite failure outranks a gap), None when a corner
        is unmeasured or there is no corner at all, True only when every corner meets it."""
        values = list(values)
        if any(v is not None and not self.met(v) for v in values):
            return False
        if not values or any(v is None for v in values):
            return None
        return True

    def worst(self, pairs):
        """The (figure, tag) farthest on the failing side; a non-finite figure ranks beyond every finite one."""
        bad = math.inf if self.sense == "max" else -math.inf
        def rank(p):
            v = p[0]
            return v if v is not None and math.isfinite(v) else bad
        return (max if self.sense == "max" else min)(pairs, key=rank)

    def limit_text(self) -> str:
        op = "≤" if self.sense == "max" else "≥"
        return f"{op} {self.limit:g} {self.unit}"


@dataclass(frozen=True)
class Spec:
    path: Path
    conditions: dict
    rows: dict
    ci: dict = None

    def mc_runs(self, view: str) -> int:
        return int(self.ci["mc_runs"][view])

    @property
    def vdd(self) -> float:
        return float(self.conditions["vdd_v"])


def read_yaml(path, what: str):
    """A project YAML file (spec, ledger, checklist), or one error line naming it and the line YAML stopped at."""
    path = Path(path)
    if not path.is_file():
        raise ChimlaError(f"{what} not found: {path}")
    try:
        return yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        raise ChimlaError(f"{what} {path} is not valid YAML{where}") from None


def load(path) -> Spec:
    path = Path(path)
    data = read_yaml(path, "spec file")
    if not isinstance(data, dict) or not isinstance(data.get("rows"), dict) \
            or not isinstance(data.get("conditions"), dict):
        raise ChimlaError(f"spec file {path} needs 'conditions' and 'rows' mappings")
    cond = data["conditions"]
    for f in CONDITION_FIELDS:
        if f not in cond:
            raise ChimlaError(f"spec file {path}: conditions lack '{f}'")
        vals = cond[f] if isinstance(cond[f], list) else [cond[f]]
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in vals):
            raise ChimlaError(f"spec file {path}: condition '{f}' must be a number (YAML wants 1.0e+8, not 100.0e6)")
    rows = {}
    for key in ROWS:
        raw = data["rows"].get(key)
        if not isinstance(raw, dict):
            raise ChimlaError(f"spec file {path}: row '{key}' of the brief is missing")
        for f in ROW_FIELDS:
            if f not in raw:
                raise ChimlaError(f"spec file {path}: row '{key}' lacks field '{f}'")
        if raw["sense"] not in ("max", "min"):
            raise ChimlaError(f"spec file {path}: row '{key}' sense must be max or min")
        try:
            brief, limit = float(raw["brief_limit"]), float(raw["limit"])
        except (TypeError, ValueError):
            raise ChimlaError(f"spec file {path}: row '{key}' limits must be numbers") from None
        if limit != brief and not raw.get("reason"):
            raise ChimlaError(f"spec file {path}: row '{key}' is revised without a 'reason'")
        rows[key] = Row(key, raw["title"], brief, limit, raw["unit"], raw["sense"], raw["conditions"],
                        raw["verdict"], raw.get("reason", ""))
    extra = set(data["rows"]) - set(ROWS)
    if extra:
        raise ChimlaError(f"spec file {path}: unknown rows {sorted(extra)}")
    return Spec(path, cond, rows, _ci(path, data.get("ci")))


def _ci(path, ci) -> dict:
    """What CI measures: the MC runs per view and the seed (tests/conftest.py and `chimla unmet` read them here)."""
    if not isinstance(ci, dict):
        raise ChimlaError(f"spec file {path} needs a 'ci' mapping (mc_runs per view, seed)")
    runs = ci.get("mc_runs")
    if not isinstance(runs, dict) or set(runs) != set(VIEWS) or not all(
            isinstance(v, int) and not isinstance(v, bool) and v > 0 for v in runs.values()):
        raise ChimlaError(f"spec file {path}: ci.mc_runs must give a positive run count for each of {', '.join(VIEWS)}")
    if not isinstance(ci.get("seed"), int) or isinstance(ci.get("seed"), bool):
        raise ChimlaError(f"spec file {path}: ci.seed must be an integer")
    views = ci.get("vcm_views")
    if not isinstance(views, list) or not views or not set(views) <= set(VIEWS):
        raise ChimlaError(f"spec file {path}: ci.vcm_views must list some of {', '.join(VIEWS)}")
    return ci
