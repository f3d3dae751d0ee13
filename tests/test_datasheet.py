"""Datasheet generator"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(folder, text):
    path = folder / "values.csv"
    path.write_text(HEADER + text)
    return path


# worst figure per corner
@pytest.mark.parametrize("order", [(1.2, 3.4), (3.4, 1.2)])
def test_worst_in_both_orders(tmp_path, order):
    lines = "".join(f"residual_offset,typ sample {n},{value},mV,schematic\n" for n, value in enumerate(order, 1))
    values = datasheet.read_values(write(tmp_path, lines + "conversion_gain,typ,25.2,dB,schematic\n"))
    assert datasheet.worst_by_corner(values, "residual_offset", "max")["typ"][0] == 3.4
    assert datasheet.worst_by_corner(values, "residual_offset", "min")["typ"][0] == 1.2
    assert datasheet.worst_by_corner(values, "conversion_gain", "min")["typ"] == (25.2, "typ")


def test_corners_kept_apart(tmp_path):
    values = datasheet.read_values(write(tmp_path, "hp_corner,typ,20.1,kHz,schematic\nhp_corner,fast_hot,30.0,kHz,schematic\n"))
    worst = datasheet.worst_by_corner(values, "hp_corner", "max")
    assert worst["typ"][0] == 20.1 and worst["fast_hot"][0] == 30.0


# missing and garbled inputs
def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, "hp_corner,typ,fast,kHz,schematic\n"))


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nhp_corner,20\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_bad_limit_kind_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_by_corner([], "hp_corner", "mean")


def test_missing_signoff_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(datasheet.ROOT, tmp_path / "signoff", tmp_path)
