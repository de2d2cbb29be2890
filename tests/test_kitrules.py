"""The kit's rules read by their names (anysupply.kitrules), from the kit and from copies of its technology
parameters that a test writes into a tmp folder with one rule changed."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from anysupply import kitrules
from anysupply.kitrules import KitRuleError, KitRules


def kit_params() -> dict:
    return json.loads(kitrules.tech_params_path().read_text())


def kit_copy(folder: Path, **changes) -> Path:
    """A copy of the kit's technology parameters under folder, laid out as under $PDK_ROOT, with changes
    to "techParams" (a value None deletes the name). Returns the file."""
    data = kit_params()
    for name, value in changes.items():
        if value is None:
            del data["techParams"][name]
        else:
            data["techParams"][name] = value
    path = folder / kitrules.KIT / kitrules.TECH_PARAMS
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    return path


# ---------------------------------------------------------------- the reader

def test_reads_a_rule_by_the_kits_name(tmp_path):
    rules = KitRules(kit_copy(tmp_path, NW_b1=1.70, Cnt_a=0.165))
    assert rules["NW_b1"] == 1.70 and rules["Cnt_a"] == 0.165
    assert kitrules.kit_rules()["NW_b1"] == kit_params()["techParams"]["NW_b1"]


def test_labels_follow_the_layout_rules():
    assert [kitrules.label(n) for n in ("NW_b1", "pSD_d1", "Mn_c1", "grid")] == ["NW.b1", "pSD.d1", "Mn.c1", "grid"]


def test_a_missing_file_fails_naming_it(tmp_path):
    missing = tmp_path / "sg13g2_tech.json"
    with pytest.raises(KitRuleError, match=re.escape(str(missing))):
        KitRules(missing)


def test_a_missing_name_fails_naming_the_file_and_the_name(tmp_path):
    path = kit_copy(tmp_path, NW_b1=None)
    rules = KitRules(path)
    with pytest.raises(KitRuleError, match=rf"{re.escape(str(path))}.*NW_b1 \(NW.b1\)"):
        rules["NW_b1"]


@pytest.mark.parametrize("value", ["1.80", None, True, [1.8]])
def test_a_value_that_is_not_a_number_fails_naming_the_file_and_the_name(tmp_path, value):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"techParams": {"NW_b1": value}}))
    with pytest.raises(KitRuleError, match=rf"{re.escape(str(path))}.*NW_b1.*not a number"):
        KitRules(path)["NW_b1"]


@pytest.mark.parametrize("text", ["{ not json", "[1, 2]", '{"Layers": {}}', '{"techParams": [1]}'])
def test_a_garbled_file_fails_naming_it(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(KitRuleError, match=re.escape(str(path))):
        KitRules(path)


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitRuleError, match="PDK_ROOT is not set"):
        kitrules.kit_rules()


def test_a_kit_missing_under_pdk_root_fails_naming_the_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitRuleError, match="nokit.*sg13g2_tech.json"):
        kitrules.kit_rules()


def test_the_grid_is_the_kits(tmp_path):
    rules = KitRules(kit_copy(tmp_path, grid=0.01))
    assert rules.on_grid(0.02) and not rules.on_grid(0.025)
    assert rules.snap(0.026) == 0.03 and rules.snap_down(0.029) == 0.02
