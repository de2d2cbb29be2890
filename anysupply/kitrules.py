"""The kit's layout rules, read by the kit's names from its technology parameters.

The kit's own PCell library (SG13_dev) reads its rules from one file, the "techParams" object of
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json, by name:
techparams['Cnt_a'], techparams['Gat_c']. The names are those of the SG13G2 layout rules with the
dot written as an underscore (NW.b1 is NW_b1, pSD.i is pSD_i, V1.c1 is V1_c1; the Metal2 rules are
the Mn rules, Mn_a to Mn_d), and `grid` is the manufacturing grid. Figures are um (um2 for areas).

The template and the PCells read every rule through this module, from that file. No rule value is
typed in the project. A missing file, a missing name or a value that is not a number raises
KitRuleError naming the file and the name; so does an unset PDK_ROOT.

    rules = kit_rules()                 # the kit under $PDK_ROOT
    rules["NW_b1"]                      # 1.8
    KitRules(path)                      # another copy of the file (tests)
"""
from __future__ import annotations

import json
import math
import os
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
TECH_PARAMS = Path("libs.tech") / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


class KitRuleError(ValueError):
    """A rule that cannot be read: no file, no such name, or not a number."""


def label(name: str) -> str:
    """The rule's name as the layout rules write it: NW_b1 -> NW.b1, pSD_d1 -> pSD.d1."""
    head, _, tail = name.partition("_")
    return f"{head}.{tail}" if tail else name


def tech_params_path() -> Path:
    """The kit's technology parameters under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitRuleError(f"PDK_ROOT is not set: the kit's technology parameters ({KIT}/{TECH_PARAMS.as_posix()}) "
                           "cannot be found")
    return Path(root) / KIT / TECH_PARAMS


class KitRules:
    """The "techParams" of one copy of the kit's technology parameters; rules["NW_b1"] is a float in um."""

    def __init__(self, path: Path | str):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise KitRuleError(f"{self.path}: the kit's technology parameters cannot be read ({error.strerror})") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise KitRuleError(f"{self.path}: not JSON ({error})") from None
        params = data.get("techParams") if isinstance(data, dict) else None
        if not isinstance(params, dict):
            raise KitRuleError(f"{self.path}: no \"techParams\" object")
        self._params = params

    def __getitem__(self, name: str) -> float:
        if name not in self._params:
            raise KitRuleError(f"{self.path}: no technology parameter {name} ({label(name)})")
        value = self._params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitRuleError(f"{self.path}: technology parameter {name} ({label(name)}) is {value!r}, not a number")
        return float(value)

    def __repr__(self) -> str:
        return f"KitRules({str(self.path)!r})"

    # ------------------------------------------------------------ the manufacturing grid
    def on_grid(self, value: float) -> bool:
        grid = self["grid"]
        return abs(round(value / grid) * grid - value) < 1e-6

    def snap(self, value: float) -> float:
        """The nearest figure on the manufacturing grid."""
        grid = self["grid"]
        return round(round(value / grid) * grid, 3)

    def snap_down(self, value: float) -> float:
        """The nearest figure on the grid at or below value."""
        grid = self["grid"]
        return round(int(value / grid + 1e-6) * grid, 3)


@lru_cache(maxsize=None)
def _load(path: Path) -> KitRules:
    return KitRules(path)


def kit_rules() -> KitRules:
    """The rules of the kit under $PDK_ROOT, read once a process."""
    return _load(tech_params_path())
