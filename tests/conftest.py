"""Shared test helpers."""
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases() -> Path:
    return CASES


@pytest.fixture
def recorded_window(monkeypatch):
    """The studies' row decks (studies/converter_benches.py) take each cell's settle window from its
    description. The runs recorded in tests/cases/fastedge were made with the library's window. cclc_1's
    description asked a longer one for a time (cells/cclc_1/cclc_1.toml, [settle], 2026-12-20) and asks none
    since its rise at heavy loads was mended (cells/cclc_1/sizing.md, "X's rise at heavy loads"); a plan that
    reads the recorded runs takes the window they were made with, whatever the description asks."""
    import dataclasses
    import sys

    from anysupply import celldesc

    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies"))
    import converter_benches as cb

    real = cb.describe

    def describe(name):
        cell = real(name)
        if name != "cclc_1":
            return cell
        return dataclasses.replace(cell, settle_least=celldesc.SETTLE_LEAST, settle_per_farad=celldesc.SETTLE_PER_FARAD)

    monkeypatch.setattr(cb, "describe", describe)
