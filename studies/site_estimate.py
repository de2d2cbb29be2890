"""Area estimate of a schematic on the library's template, in sites (0.48 um), before it is drawn.

The template has three bands across the row (docs/template.md): VDDL pMOS (Activ 1.12 um high), nMOS (1.18 um)
and VDDH pMOS (1.17 um). A VDDL gate's pMOS sits under its nMOS on the same GatPoly column. A band is written as a
row of stacks, left to right, in the mos_stack notation of anysupply/pcells/mosstack.py:

    "XNI|XND XNU1-XNU2|XNX"

A device name is its gates (as many as its fingers, `|` between them); `|` joins two devices on a shared,
contacted diffusion; `-` joins two devices in series on an uncontacted one; a space breaks the Activ. The
band's length is the Activ that mos_stack draws for each stack (Cont, Cnt.f and Cnt.c at each contacted
diffusion, Gat.b at each uncontacted one, the gates' lengths), Act.b between stacks, and the template's
0.105 um inside each cell side. The estimate is the longest band, in whole sites.

This counts Activ only: gate contacts, Metal1 wiring, pins and the Activ steps between neighbours of unequal
width (anysupply/rows.py) take room that it does not count. The former cross-coupled cclc_1, one stack a
device as drawn, was estimated at 9 sites and drawn on 11. cclc_1 as drawn now (direct_b, its bands below) is
estimated at 9 and drawn on 9, with 0.19 um to spare in its longest band (VDDH); inv_2 (two fingers) at 4,
drawn on 4 (`python studies/site_estimate.py`).
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from anysupply import subckt  # noqa: E402  (the project's .subckt reader)
from anysupply.pcells.mosstack import rule  # noqa: E402  (the kit's rules by name)

SITE = 0.48  # um, anysupply_site
SIDE = 0.105  # um: Activ inside each cell side (docs/template.md, "cell sides")
END = rule["Cnt_c"] + rule["Cnt_a"] + rule["Cnt_f"]  # a contacted diffusion at a stack's end
SHARED = rule["Cnt_f"] + rule["Cnt_a"] + rule["Cnt_f"]  # a contacted diffusion between two gates
SERIES = rule["Gat_b"]  # an uncontacted diffusion between two gates
BREAK = rule["Act_b"]  # Activ to Activ
TOKEN = re.compile(r"[A-Za-z_]\w*|[|\- ]")


class EstimateError(ValueError):
    """A band that names an unknown device, or a malformed band."""


def band_length(band: str, devices: dict[str, tuple[float, int]]) -> float:
    """The band's Activ length in um. `devices`: name -> (gate length um, fingers)."""
    text = " ".join(band.split())
    if not text:
        return 0.0
    tokens = TOKEN.findall(text)
    if "".join(tokens) != text:
        raise EstimateError(f"band {band!r}: characters other than names, '|', '-' and spaces")
    length, stacks, expect_name, used = 0.0, 1, True, []
    for tok in tokens:
        if expect_name:
            if tok in "|- ":
                raise EstimateError(f"band {band!r}: a joint where a device was expected")
            if tok not in devices:
                raise EstimateError(f"band {band!r}: no device {tok}")
            gate_l, fingers = devices[tok]
            length += fingers * gate_l + (fingers - 1) * SHARED
            used.append(tok)
            expect_name = False
        else:
            if tok == "|":
                length += SHARED
            elif tok == "-":
                length += SERIES
            else:
                length += BREAK + 2 * END
                stacks += 1
            expect_name = True
    if expect_name:
        raise EstimateError(f"band {band!r} ends in a joint")
    if len(set(used)) != len(used):
        raise EstimateError(f"band {band!r} names a device twice")
    return length + 2 * END


def sites(bands: dict[str, str], devices: dict[str, tuple[float, int]]) -> tuple[int, dict[str, float]]:
    """Whole sites for the longest band, and each band's Activ length in um. Every device must appear in
    exactly one band."""
    placed = [TOKEN.findall(b) for b in bands.values()]
    names = [t for toks in placed for t in toks if t not in "|- "]
    missing = sorted(set(devices) - set(names))
    if missing:
        raise EstimateError(f"devices in no band: {', '.join(missing)}")
    if len(names) != len(set(names)):
        raise EstimateError("a device is placed twice")
    lengths = {name: band_length(b, devices) for name, b in bands.items()}
    width = max(lengths.values()) + 2 * SIDE
    return math.ceil(width / SITE - 1e-9), lengths


def from_schematic(path: Path, cell: str) -> dict[str, tuple[float, int]]:
    """name -> (gate length, fingers) of each MOS device of a schematic's .subckt (its l= and ng= words)."""
    found = {}
    for element in subckt.parse(path.read_text(), cell, str(path)).elements:
        if not element.is_mos:
            continue
        words = dict(w.split("=", 1) for w in element.params if "=" in w)
        length = float(words.get("l", "0.13u").rstrip("u"))
        found[element.name] = (length, int(words.get("ng", "1")))
    return found


def from_devices(devs) -> dict[str, tuple[float, int]]:
    """name -> (gate length, fingers) from studies/converter_benches.Device objects."""
    return {d.name: (d.l, d.fingers) for d in devs}


# The drawn cells of main, for the comparison in the module's docstring: (bands, devices).
DRAWN = {
    "cclc_1": ({"pl": "XPI", "n": "XNU1-XNU2|XNI XND|XNX", "ph": "XPUR|XPUK|XPU|XPK|XPX"},
               {"XPI": (0.13, 1), "XNI": (0.13, 1), "XND": (0.13, 2), "XNU1": (0.13, 1), "XNU2": (0.13, 1),
                "XNX": (0.13, 1), "XPUR": (0.13, 1), "XPUK": (0.60, 1), "XPU": (0.13, 1), "XPK": (0.64, 1),
                "XPX": (0.13, 1)}),
    "inv_2": ({"pl": "XMP", "n": "XMN"}, {"XMP": (0.13, 2), "XMN": (0.13, 2)}),
}


if __name__ == "__main__":
    for cell, (bands, devs) in DRAWN.items():
        count, lengths = sites(bands, devs)
        print(f"{cell}: {count} sites; band Activ " + ", ".join(f"{b} {v:.2f} um" for b, v in lengths.items()))
