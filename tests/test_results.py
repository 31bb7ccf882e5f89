"""Tests of doc/results.py, which rewrites the Status column of the whole run's table."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results", ROOT / "doc/results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

CASE = (ROOT / "tests/cases/results_table.md").read_text()


def test_every_row_of_the_configuration_has_a_source():
    sources = results.specs(results.CONFIG)
    assert len(sources) >= 19
    assert set(sources.values()) <= {results.EXTRACTED, *results.SOURCE.values()}


def test_status_names_the_source_and_keeps_the_verdict():
    sources = {"Deck row": results.EXTRACTED, "Model row": "model", "Stretch row": results.EXTRACTED}
    lines = results.rewrite(CASE, sources)
    assert lines[2].endswith("| met, every leaf extracted |")
    assert lines[3].endswith("| not measured: model not built |")
    assert lines[4].endswith("| missed, every leaf extracted (stretch) |")


def test_unknown_row_fails():
    with pytest.raises(ValueError, match="not in the configuration"):
        results.rewrite(CASE, {"Deck row": results.EXTRACTED})


def test_unknown_status_fails():
    garbled = CASE.replace("| met |", "| passed somehow |")
    sources = {"Deck row": results.EXTRACTED, "Model row": "model", "Stretch row": results.EXTRACTED}
    with pytest.raises(ValueError, match="unknown status"):
        results.rewrite(garbled, sources)


def test_row_from_a_schematic_fails():
    schematic = CASE.replace("| met |", "| met on the schematic |")
    sources = {"Deck row": results.EXTRACTED, "Model row": "model", "Stretch row": results.EXTRACTED}
    with pytest.raises(ValueError, match="ran from its schematic"):
        results.rewrite(schematic, sources)
