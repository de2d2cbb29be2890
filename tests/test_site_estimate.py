"""studies/site_estimate.py: a band's Activ length from the kit's rules, the longest band in whole sites (a
band just past a site's edge, unequal bands in both orders), and garbled or incomplete bands, which must fail."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import site_estimate as se  # noqa: E402  (studies/site_estimate.py)

ONE = {"A": (0.13, 1), "B": (0.13, 1), "C": (0.50, 1), "F": (0.13, 2)}


def test_one_gate_is_two_ends_and_its_length():
    assert se.band_length("A", ONE) == pytest.approx(2 * se.END + 0.13)


def test_joints_and_breaks():
    shared = se.band_length("A|B", ONE)
    series = se.band_length("A-B", ONE)
    broken = se.band_length("A B", ONE)
    assert shared == pytest.approx(2 * se.END + se.SHARED + 0.26)
    assert series == pytest.approx(2 * se.END + se.SERIES + 0.26)
    assert broken == pytest.approx(4 * se.END + se.BREAK + 0.26)
    assert series < shared < broken


def test_fingers_share_their_diffusions():
    assert se.band_length("F", ONE) == se.band_length("A|B", ONE)


def test_inv_2_and_cclc_1_as_drawn():
    assert se.sites(*se.DRAWN["inv_2"])[0] == 4
    assert se.sites(*se.DRAWN["cclc_1"])[0] == 9


def test_just_past_a_site_edge():
    one_site = se.SITE - 2 * se.SIDE - 2 * se.END  # gate length that fills one site exactly
    exact = {"G": (round(one_site, 4), 1)}
    assert se.sites({"n": "G"}, exact)[0] == 1
    past = {"G": (round(one_site, 4) + 0.001, 1)}
    assert se.sites({"n": "G"}, past)[0] == 2


@pytest.mark.parametrize("bands", [{"n": "A|B|C", "ph": "F"}, {"ph": "F", "n": "A|B|C"}])
def test_the_longest_band_in_both_orders(bands):
    count, lengths = se.sites(bands, ONE)
    assert lengths["n"] > lengths["ph"]
    assert count == -(-round((lengths["n"] + 2 * se.SIDE) * 1000) // round(se.SITE * 1000))


@pytest.mark.parametrize("band, message", [
    ("A|", "ends in a joint"),
    ("|A", "a joint where a device was expected"),
    ("A||B", "a joint where a device was expected"),
    ("A+B", "characters other than"),
    ("A|X", "no device X"),
    ("A|A", "names a device twice"),
])
def test_garbled_bands_fail(band, message):
    with pytest.raises(se.EstimateError, match=message):
        se.band_length(band, ONE)


def test_a_device_in_no_band_or_in_two_fails():
    with pytest.raises(se.EstimateError, match="devices in no band: C, F"):
        se.sites({"n": "A|B"}, ONE)
    with pytest.raises(se.EstimateError, match="placed twice"):
        se.sites({"n": "A|B C F", "ph": "A"}, ONE)


def test_from_schematic_reads_lengths_and_fingers():
    found = se.from_schematic(ROOT / "studies" / "cclc" / "cclc_1_direct_b.spice", "cclc_1")
    assert found["XPK"] == (0.64, 1) and found["XND"] == (0.13, 2) and found["XPU"] == (0.13, 1) and len(found) == 11
