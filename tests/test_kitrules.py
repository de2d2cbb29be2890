"""The kit's rules read by their names (anysupply.kitrules), and the template's rule check against copies of
the kit's technology parameters that a test writes into a tmp folder with one rule changed."""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from anysupply import kitrules, template
from anysupply.kitrules import KitRuleError, KitRules

ROOT = Path(__file__).resolve().parents[1]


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


# ---------------------------------------------------------------- the template against copies of the kit

def faults_with(tmp_path, **changes) -> list[str]:
    return template.rule_faults(KitRules(kit_copy(tmp_path, **changes)))


def test_the_real_kit_passes():
    assert template.rule_faults() == []
    assert template.rule_faults(KitRules(kitrules.tech_params_path())) == []


@pytest.mark.parametrize("nw_b1", [1.70, 1.85])
def test_nw_b1_other_than_the_template_was_derived_for_refuses_either_way(tmp_path, nw_b1):
    rules = KitRules(kit_copy(tmp_path, NW_b1=nw_b1))
    faults = template.rule_faults(rules)
    assert [f for f in faults if f.startswith("NW.b1")] and len(faults) == 1, faults
    with pytest.raises(template.TemplateRefused, match="NW.b1"):
        template.refuse_faults(rules)


def test_nw_b1_a_grid_step_either_side_refuses(tmp_path):
    gap = round(template.VDDH_NWELL_BOTTOM - template.VDDL_NWELL_TOP, 3)
    for value in (round(gap - 0.005, 3), round(gap + 0.005, 3)):
        folder = tmp_path / str(value)
        assert any(f.startswith("NW.b1") for f in faults_with(folder, NW_b1=value)), value


def test_a_bound_just_past_its_limit_refuses_and_a_looser_one_passes(tmp_path):
    # NW.c: the VDDL pMOS band ends NW.c below the VDDL NWell's top, exactly.
    limit = round(template.VDDL_NWELL_TOP - template.PMOS_LOW_BAND[1], 3)
    assert any(f.startswith("NW.c") for f in faults_with(tmp_path / "tight", NW_c=round(limit + 0.005, 3)))
    assert faults_with(tmp_path / "loose", NW_c=round(limit - 0.005, 3)) == []


@pytest.mark.parametrize("changes", [dict(LU_a=17.0), dict(LU_b=17.0)])
def test_the_nearer_latch_up_rule_binds_in_either_order(tmp_path, changes):
    assert any(f.startswith("LU.a, LU.b") for f in faults_with(tmp_path, **changes))


def test_mn_a_just_past_the_vddl_rail_refuses(tmp_path):
    assert any(f.startswith("Mn.a:") for f in faults_with(tmp_path, Mn_a=round(template.VDDL_RAIL_WIDTH + 0.005, 3)))


def test_a_coarser_grid_refuses(tmp_path):
    assert any(f.startswith("grid: ") for f in faults_with(tmp_path, grid=0.01))


def test_a_missing_rule_fails_the_check(tmp_path):
    with pytest.raises(KitRuleError, match="pSD_i"):
        faults_with(tmp_path, pSD_i=None)


def run_python(code: str, pdk_root: str | None, *args: str) -> subprocess.CompletedProcess:
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    if pdk_root is not None:
        env["PDK_ROOT"] = pdk_root
    return subprocess.run([sys.executable, "-c", code, *args], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)


def test_importing_the_template_with_nw_b1_170_refuses(tmp_path):
    kit_copy(tmp_path / "pdk", NW_b1=1.70)
    out = tmp_path / "out"
    out.mkdir()
    done = run_python("import sys; from anysupply import templatedoc; templatedoc.main([], root=sys.argv[1])",
                      str(tmp_path / "pdk"), str(out))
    assert done.returncode != 0
    assert "TemplateRefused" in done.stderr and "NW.b1: the kit's NW.b1 is 1.700 um" in done.stderr
    assert list(out.iterdir()) == []  # the template verb wrote nothing


def test_importing_the_template_with_the_real_kit_passes():
    done = run_python("import anysupply.template", os.environ["PDK_ROOT"])
    assert done.returncode == 0, done.stderr


def test_importing_the_template_without_pdk_root_fails():
    done = run_python("import anysupply.template", None)
    assert done.returncode != 0 and "PDK_ROOT is not set" in done.stderr
