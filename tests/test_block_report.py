"""The routed block's report (anysupply.block.report): each folder's order, wire by layer, violations and signal
Via1 off the grid; one violation past the limit of zero fails; a missing file or a garbled line is an error."""
import json
import shutil
from pathlib import Path

import pytest

from anysupply.block import report

DEF = Path(__file__).parent / "cases" / "block" / "via1_grid.def"

# As block/flow.tcl writes them (times.txt: "%-16s %7.2f s" a step, "%-16s %7d" the violations; wire.rpt:
# OpenROAD's report_wire_length -summary -detailed_route).
TIMES = """read                0.01 s
floorplan           0.00 s
global_route        0.14 s
detailed_route      9.61 s
write               0.00 s
violations             0
"""
WIRE = """[INFO GRT-0279] Detailed route wire length by layer:
Layer    Wire length  Percentage
--------------------------------
Metal2     43.14um     8%
Metal3    360.96um    74%
Metal4     82.20um    16%
--------------------------------
"""


def folder(tmp_path: Path, times: str = TIMES, wire: str = WIRE, order: str | None = "kinds", name: str = "b") -> Path:
    d = tmp_path / name
    d.mkdir()
    (d / "times.txt").write_text(times)
    (d / "wire.rpt").write_text(wire)
    (d / "placement.json").write_text(json.dumps({"order": order} if order else {"units": "nm"}))
    shutil.copy(DEF, d / "6_final.def")
    return d


def test_a_clean_block_passes_with_its_figures(tmp_path, capsys):
    d = folder(tmp_path)
    r = report.read(d)
    assert (r.order, r.violations, r.route_s) == ("kinds", 0, 9.61)
    assert r.layers == {"Metal2": 43.14, "Metal3": 360.96, "Metal4": 82.20}
    assert r.wire_um == pytest.approx(486.30)
    assert (r.via1, r.via1_off_grid) == (3, 2)  # the DEF case: three signal Via1, two off the grid
    assert report.main([str(d)]) == 0
    out = capsys.readouterr().out
    assert out.strip() == (f"block-report: {d}: order kinds: signal wire 486.3 um (Metal2 43.1, Metal3 361.0, Metal4 82.2), "
                           "0 detailed-routing violations, 3 signal Via1 of which 2 off the grid, detailed_route 9.61 s: PASS")


def test_one_violation_is_past_the_limit_and_fails(tmp_path, capsys):
    d = folder(tmp_path, times=TIMES.replace("violations             0", "violations             1"))
    assert not report.read(d).passed()
    assert report.main([str(d)]) == 1
    out = capsys.readouterr().out
    assert "1 detailed-routing violations" in out and out.strip().endswith("FAIL, 1 violations over the limit of 0")


def test_every_folder_is_reported_and_a_failing_one_fails_the_run(tmp_path, capsys):
    good = folder(tmp_path, name="good")
    bad = folder(tmp_path, times=TIMES.replace("violations             0", "violations             3"), name="bad")
    assert report.main([str(bad), str(good)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and lines[0].endswith("FAIL, 3 violations over the limit of 0") and lines[1].endswith("PASS")


@pytest.mark.parametrize("kwargs, message", [
    ({"times": TIMES.replace("violations             0\n", "")}, "times.txt: no violations line"),
    ({"times": TIMES.replace("detailed_route      9.61 s\n", "")}, "times.txt: no detailed_route time"),
    ({"times": TIMES.replace("9.61 s", "9.61")}, r"times.txt:4: cannot read 'detailed_route      9.61'"),
    ({"times": TIMES + "violations 0\n"}, r"times.txt:7: violations stated twice"),
    ({"times": TIMES.replace("violations             0", "violations             -1")}, r"times.txt:6: cannot read"),
    ({"wire": WIRE.replace("82.20um", "82.20")}, r"wire.rpt:6: cannot read 'Metal4     82.20    16%'"),
    ({"wire": WIRE.rsplit("-", 1)[0].rstrip("-\n") + "\n"}, "wire.rpt: no closing rule"),
    ({"wire": WIRE.replace("Layer    Wire length  Percentage", "Layer  Length")}, r"wire.rpt:1: not report_wire_length's summary"),
    ({"wire": WIRE.split("Metal2")[0] + "--------------------------------\n"}, r"wire.rpt:4: no layer"),
    ({"wire": WIRE + "Metal5     1.00um     0%\n"}, r"wire.rpt:7: lines after the closing rule"),
    ({"wire": WIRE.replace("Metal4 ", "Metal3 ")}, r"wire.rpt:6: layer Metal3 stated twice"),
    ({"wire": ""}, r"wire.rpt:1: not report_wire_length's summary"),
    ({"order": None}, r"placement.json: states no \"order\""),
], ids=["no-violations", "no-route-time", "garbled-time", "violations-twice", "negative-count", "garbled-layer",
        "cut-short", "garbled-header", "no-layer", "after-rule", "layer-twice", "empty-wire", "no-order"])
def test_a_garbled_report_is_an_error(tmp_path, kwargs, message, capsys):
    d = folder(tmp_path, **kwargs)
    with pytest.raises(report.ReportError, match=message):
        report.read(d)
    assert report.main([str(d)]) == 2
    assert "block-report: error:" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["times.txt", "wire.rpt", "placement.json", "6_final.def"])
def test_a_missing_file_is_an_error(tmp_path, missing):
    d = folder(tmp_path)
    (d / missing).unlink()
    with pytest.raises(report.ReportError, match=f"{missing}: no such file"):
        report.read(d)
    assert report.main([str(d)]) == 2


def test_a_garbled_def_is_an_error(tmp_path):
    d = folder(tmp_path)
    (d / "6_final.def").write_text(DEF.read_text().replace("END NETS\n", ""))
    with pytest.raises(report.ReportError, match="no NETS section"):
        report.read(d)

