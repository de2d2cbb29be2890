"""The pin-access check (anysupply.pinaccess): each signal pin's Via1 points on the routing grid whose
Metal1 enclosure lies inside the pin, clear of the cell's other Via1 and Metal2; a pin with fewer than
two fails, and so does a LEF that is missing or cannot be read."""
import re
from pathlib import Path

import pytest

from anysupply import pinaccess

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pinaccess"


def points(name: str) -> dict[str, list[tuple[float, float]]]:
    return {p.pin: [(x / 1000, y / 1000) for x, y in p.points] for p in pinaccess.check_lef(CASES / name)}


def test_a_pin_just_wide_enough_has_two_points():
    assert points("just_wide.lef") == {"A": [(0.48, 1.68), (0.48, 2.1)], "Y": [(0.96, 1.68), (0.96, 2.1), (0.96, 2.52)]}


def test_a_pin_one_grid_step_short_has_one_point_and_fails(capsys):
    assert points("one_step_short.lef")["A"] == [(0.48, 1.68)]
    assert pinaccess.main([str(CASES / "one_step_short.lef")]) == 1
    out = capsys.readouterr().out
    assert "pin_x A: 1 point: (0.48, 1.68): FAIL, fewer than 2" in out
    assert out.splitlines()[-1].endswith("FAIL, 1 pins with fewer than 2 points")


def test_a_pin_with_no_point_fails(capsys):
    assert points("no_point.lef")["A"] == []
    assert pinaccess.main([str(CASES / "no_point.lef")]) == 1
    assert "pin_x A: 0 points: FAIL, fewer than 2" in capsys.readouterr().out


def test_a_bar_holds_the_via_the_other_way_round():
    assert points("horizontal.lef")["A"] == [(0.48, 1.68), (0.96, 1.68)]


@pytest.mark.parametrize("clear, blocked", [("metal2_at_limit.lef", "metal2_obs.lef"), ("via1_at_limit.lef", "via1_obs.lef")],
                         ids=["metal2", "via1"])
def test_an_obstruction_at_its_spacing_leaves_the_point_and_one_step_nearer_takes_it(clear, blocked):
    assert points(clear)["A"] == [(0.48, 1.68), (0.48, 2.1)]
    found = {p.pin: p for p in pinaccess.check_lef(CASES / blocked)}["A"]
    assert [(x / 1000, y / 1000) for x, y in found.points] == [(0.48, 1.68)]
    assert [(x / 1000, y / 1000) for x, y in found.blocked] == [(0.48, 2.1)]
    assert not found.passes


def test_a_point_over_the_vddl_rail_is_blocked_by_it():
    found = {p.pin: p for p in pinaccess.check_lef(CASES / "rail_near.lef")}["A"]
    assert [(x / 1000, y / 1000) for x, y in found.blocked] == [(0.48, 1.26)]
    assert len(found.points) == 1


def test_supply_pins_are_not_counted():
    assert set(points("just_wide.lef")) == {"A", "Y"}


@pytest.mark.parametrize("case, fewest", [("fewer_first.lef", "pin_x A"), ("fewer_second.lef", "pin_x Y")])
def test_the_summary_names_the_pin_with_the_fewest_points_in_either_order(case, fewest, capsys):
    assert pinaccess.main([str(CASES / case)]) == 1
    assert f"the fewest points 1 ({fewest})" in capsys.readouterr().out.splitlines()[-1]


def test_a_garbled_lef_fails(capsys):
    assert pinaccess.main([str(CASES / "garbled.lef")]) == 2
    assert re.search(r"garbled.lef:\d+: a RECT is four numbers", capsys.readouterr().err)


def test_a_missing_lef_fails(tmp_path, capsys):
    assert pinaccess.main([str(tmp_path / "none.lef")]) == 2
    assert "none.lef: no such file" in capsys.readouterr().err
    with pytest.raises(pinaccess.PinAccessError, match="no such file"):
        pinaccess.check_lef(tmp_path / "none.lef")


def test_a_lef_with_no_macro_fails(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(pinaccess.PinAccessError, match="no MACRO"):
        pinaccess.check_lef(path)


def test_a_signal_pin_with_no_use_fails(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text((CASES / "just_wide.lef").read_text().replace("    USE SIGNAL ;\n", "", 1))
    with pytest.raises(pinaccess.PinAccessError, match="PIN A of pin_x states no USE"):
        pinaccess.check_lef(path)


def test_no_argument_is_a_usage_error():
    assert pinaccess.main([]) == 2


def test_the_grid_is_the_block_flows_tracks():
    """The check's grid is the one that block/flow.tcl makes: the site width and the track pitch from the
    die's origin on every layer, offset 0."""
    flow = (ROOT / "block" / "flow.tcl").read_text()
    assert re.search(r"make_tracks \$layer -x_offset 0\.0 -x_pitch \$template_site_width -y_offset 0\.0 "
                     r"-y_pitch \$template_track", flow)
    assert (pinaccess.X_OFFSET, pinaccess.Y_OFFSET, pinaccess.X_PITCH, pinaccess.Y_PITCH) == (0, 0, 480, 420)


def test_every_committed_cell_gives_each_signal_pin_two_points():
    found = [p for lef in sorted((ROOT / "cells").glob("*/*.lef")) for p in pinaccess.check_lef(lef)]
    assert len(found) >= 10
    assert [f"{p.cell} {p.pin}: {len(p.points)}" for p in found if not p.passes] == []
