# ==============================================================================
# test_datasheet.py: the datasheet's table of characteristics
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import characteristics  # noqa: E402
from characteristics import TableError, characteristic, figures  # noqa: E402

ROW = {"name": "s21", "figure": "sparam.s21_min_db", "min": 12.0, "unit": "dB"}


def test_least_and_greatest_in_either_order():
    entries = [("tt", 22.0, "schematic"), ("ss_hot", 19.0, "schematic"), ("ff_cold", 25.0, "schematic")]
    for order in (entries, entries[::-1]):
        figure = characteristic(ROW, order, "pail")
        assert figure["least"] == "19 dB (ss_hot)"
        assert figure["greatest"] == "25 dB (ff_cold)"
        assert figure["typical"] == "22 dB"
        assert figure["source"] == "extracted blocks"


def test_samples_give_their_mean_as_typical():
    entries = [("tt sample 1", 2.0, "schematic"), ("tt sample 2", 3.0, "schematic")]
    assert characteristic(ROW, entries, "pail")["typical"] == "2.5 dB (mean)"
    assert characteristic({**ROW, "name": "iip3"}, entries, "pail")["source"] == "model of extracted blocks"


def test_missing_or_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characteristics, "RUNS", tmp_path)
    with pytest.raises(TableError):
        figures("pail")

    folder = tmp_path / "pail" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\ns21,tt,twelve,dB,schematic\n")
    with pytest.raises(TableError):
        figures("pail")
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(TableError):
        figures("pail")
