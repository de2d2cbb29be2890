"""The corner table and Liberty names come from VDDH and VDDL_NOM alone (design review O5; second review, case 2);
the NWell gap is the kit's NW.b1."""
import pytest

from anysupply import template


def test_corners_follow_vddl_nom():
    for v in (0.80, 0.85, 0.95):
        c = template.corners(v)
        assert c["tt"].vddl == pytest.approx(v)
        assert c["ss"].vddl == pytest.approx(0.9 * v)  # a factor of the nominal, never 0.9 volts
        assert c["cross"].vddl == pytest.approx(0.9 * v)
        assert c["ff"].vddl == pytest.approx(1.1 * v)
        assert c["ss"].vddh == pytest.approx(1.08)
        assert c["cross"].vddh == pytest.approx(1.32)
        assert c["ss"].vddl < c["tt"].vddl < c["ff"].vddl


def test_ss_vddl_is_not_fixed_volts():
    # Case 2: with V = 0.80 the slow corner must run at 0.72 V, not at 0.90 V.
    assert template.corners(0.80)["ss"].vddl == pytest.approx(0.72)


def test_liberty_names_follow_vddl_nom():
    names = [template.liberty_name(c) for c in template.liberty_corners(0.85)]
    assert names == ["anysupply_typ_1p20V_0p85V_25C.lib", "anysupply_slow_1p08V_0p765V_125C.lib"]
    names = [template.liberty_name(c) for c in template.liberty_corners(0.825)]
    assert names[0] == "anysupply_typ_1p20V_0p825V_25C.lib"  # not rounded to 0p82V
    other = [template.liberty_name(c) for c in template.liberty_corners(0.80)]
    assert other[0] == "anysupply_typ_1p20V_0p80V_25C.lib"


def test_cross_corner_has_two_temperatures_and_no_single_temp():
    cross = template.corners()["cross"]
    assert cross.process == "sf" and cross.temps == (-40.0, 125.0)
    with pytest.raises(ValueError):
        cross.temp


@pytest.mark.parametrize("bad", [0.0, -0.5, 1.2, 1.5])
def test_vddl_out_of_range_fails(bad):
    with pytest.raises(ValueError):
        template.corners(bad)


def test_vddl_garbled_fails():
    with pytest.raises(TypeError):
        template.corners("0.9")


def test_operating_points_split_the_cross_corner_by_temperature():
    points = template.operating_points(0.80)
    assert [p.tag for p in points] == ["tt", "ss", "cross_m40C", "cross_125C"]
    cross = points[2]
    assert (cross.process, cross.temp, cross.vddh) == ("sf", -40.0, pytest.approx(1.32))
    assert cross.vddl == pytest.approx(0.72)  # 0.9 x 0.80, not 0.9 V


def test_operating_points_of_an_unknown_corner_fail():
    with pytest.raises(KeyError):
        template.operating_points(names=("nokit",))
