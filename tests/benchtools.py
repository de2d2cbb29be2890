"""Helpers shared by the benches' tests: load a bench script as a module, read printed figures, run a deck
with a header written in place of signoff's, run a second deck that writes waveforms, find crossings, read a
pin's capacitance from the committed tt Liberty."""
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

from anysupply import deckheader, spice, template

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"


def load_bench(name: str):
    """benches/<name>.py as a module."""
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module  # dataclasses in the script look their module up here
    spec.loader.exec_module(module)
    return module


def figures(text: str) -> dict[str, float]:
    """`name = value` lines; lines starting with `*` are comments."""
    out = {}
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def run_script(script: Path, args, env=None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(script), *args], capture_output=True, text=True, cwd=ROOT, env=env)


def header(corner: template.Corner, cell: Path) -> str:
    """What signoff puts before a deck's body: models, temperature, supplies, the cell (anysupply.deckheader)."""
    lines = deckheader.header(corner.process, corner.temp, params={"vdd": corner.vddh, "vddl": corner.vddl}, includes=[cell])
    return "\n".join(lines) + "\n"


def ngspice(deck: str, folder: Path, name: str = "deck") -> str:
    """Run a deck in its own folder; any ngspice error fails the test."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spice.spiceinit_source(), folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    proc = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"], cwd=folder, env=spice.ngspice_env(), capture_output=True, text=True
    )
    assert proc.returncode == 0, proc.stdout + proc.stderr
    for pattern in spice.ERROR_PATTERNS:
        assert not any(pattern.search(line) for line in proc.stdout.splitlines()), proc.stdout
    return proc.stdout


def cell_file(cases: Path, netlist: str) -> Path:
    """A stand-in in tests/cases/benches, or a cell's own schematic (a path from the project's root)."""
    return ROOT / netlist if "/" in netlist else cases / "benches" / netlist


def second_waves(cases: Path, deck: str, fields: dict[str, str], folder: Path) -> list[list[float]]:
    """Fill a second deck's @FIELDS@, run it, and read the columns it wrote with wrdata (waves.txt)."""
    text = (cases / "benches" / deck).read_text()
    for key, value in fields.items():
        text = text.replace(key, value)
    ngspice(text, folder, "second")
    return [[float(c) for c in line.split()] for line in (folder / "waves.txt").read_text().splitlines()]


def crossing(t, v, level, rising, after):
    """First time after `after` at which v crosses level in the given direction (linear interpolation)."""
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return t[i - 1] + (t[i] - t[i - 1]) * a / (a - b)
    raise AssertionError(f"no crossing of {level} V after {after} s")


def liberty_capacitance(cell: str, pin: str) -> float:
    """The tt Liberty's capacitance of a pin, in fF (the committed file in lib/, named by anysupply.template)."""
    path = ROOT / "lib" / template.liberty_name(template.corners()["tt"])
    text = path.read_text()
    m = re.search(rf"\n  cell \({cell}\) \{{(.*?)\n  \}}", text, re.S)
    assert m, f"{path}: no cell {cell}"
    m = re.search(rf"\n    pin \({pin}\) \{{(.*?)\n    \}}", m.group(1), re.S)
    assert m, f"{path}: cell {cell} has no pin {pin}"
    (value,) = re.findall(r"\n\s*capacitance : ([-+.\deE]+);", m.group(1))
    return float(value) * 1e3  # pF to fF
