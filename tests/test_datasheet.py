from pathlib import Path

import pytest

from zapkhn import datasheet
from zapkhn.plots import netlist

CASE = Path("tests/cases/datasheet")


def test_rows_in_order_with_their_sources(monkeypatch):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    text = datasheet.table(CASE / "spec", CASE / "limits.toml")
    lines = text.splitlines()
    assert lines[0].startswith("| row | figure | unit | limit | typ | ss | ff | ss_hot | ff_cold |")
    assert lines[2] == "| lp_cutoff | ac.lp_f3db_mhz | MHz | 8.0 to 14.5 | 9.553 | 7.572 |  |  |  | extracted, schematic |"
    assert lines[3] == "| model_cutoff | model.lp_f3db_error_pct | % | -3 to 3 | 0.0143 | -1.5 |  |  |  | model |"
    assert lines[4] == "| lp_offset | mc.lp_offset_mv | mV | -20 to 20 | -14.3 to 13.8 |  |  |  |  | extracted |"


def test_row_without_value_fails(monkeypatch):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    with pytest.raises(SystemExit, match="lp_thd"):
        datasheet.table(CASE / "spec", CASE / "config.toml")


def test_missing_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nlp_cutoff,typ,9.5,MHz,extracted\n")
    with pytest.raises(SystemExit, match="cells.spice"):
        datasheet.table(tmp_path, CASE / "limits.toml")


@pytest.mark.parametrize("header, expected", [
    ("* zapkhn, extracted by Magic\n* core, extracted by Magic\n", "extracted macro"),
    ("* core, extracted by Magic\n", "extracted core"),
    ("* lshift\n.subckt lshift IN OUT OUTB DVDD AVDD VSS\n", "schematic"),
])
def test_netlist_names_what_was_extracted(tmp_path, header, expected):
    (tmp_path / "cells.spice").write_text("\n" + header)
    assert netlist(tmp_path) == expected


def test_netlist_without_cells_fails(tmp_path):
    with pytest.raises(SystemExit, match="cells.spice"):
        netlist(tmp_path)
