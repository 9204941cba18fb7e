"""The rule table in two modes.

``kit``: the kit's values. ``relaxed``: values riglet fixes for itself, each
at or above the kit's. All geometry code reads rules through ``Rules``, in
integer nanometres, so that every coordinate it derives stays on the 5 nm grid.
"""
import functools
from dataclasses import dataclass
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
MODES = ("kit", "relaxed")
GRID = 5  # nm: SKY130 manufacturing grid


@functools.lru_cache(maxsize=None)
def table():
    with open(HERE / "rules.yaml") as f:
        return yaml.safe_load(f)["rules"]


def nm(um):
    """um (float) -> integer nm."""
    return int(round(um * 1000))


@dataclass(frozen=True)
class Rules:
    mode: str

    def __post_init__(self):
        if self.mode not in MODES:
            raise ValueError(f"rule mode {self.mode!r}: one of {MODES}")

    def __getattr__(self, name):
        t = table()
        if name not in t:
            raise AttributeError(name)
        return nm(t[name][self.mode])

    def um(self, name):
        return table()[name][self.mode]

    def rule_name(self, name):
        return table()[name]["rule"]


def snap_up(v, grid=GRID):
    return -(-v // grid) * grid


def snap_down(v, grid=GRID):
    return (v // grid) * grid
