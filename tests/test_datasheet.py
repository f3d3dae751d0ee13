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


# noise figure against IF
def write_curve(folder, corner, band_db, rows=None):
    path = folder / corner / "noise_curve.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    frequencies = [100e3 * 10 ** (k / 5) for k in range(13)]
    figures = [20.0, 19.0, 18.0, 17.0, 16.0, band_db, band_db - 1, 14.0, 13.0, 12.5, 12.0, 11.5, 11.0]
    lines = rows or [f"{f:.6e} {nf:.6e} 1e-19 1e-18 1e-18 1e-18" for f, nf in zip(frequencies, figures)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("typ,hot", [(17.0, 19.5), (19.5, 17.0)])
def test_noise_worst_corner_in_both_orders(tmp_path, typ, hot):
    write_curve(tmp_path, "typ", typ)
    write_curve(tmp_path, "fast_hot", hot)
    curves, worst = datasheet.noise_curves(tmp_path, ["typ", "fast_hot"])
    assert worst == ("fast_hot" if hot > typ else "typ")
    assert curves["typ"][5, 1] == typ


def test_noise_plot_written(tmp_path):
    write_curve(tmp_path, "typ", 17.0)
    write_curve(tmp_path, "slow_cold", 18.0)
    assert datasheet.plot_noise_if(tmp_path, ["typ", "slow_cold"], tmp_path / "noise.png") == "slow_cold"
    assert (tmp_path / "noise.png").stat().st_size > 1000


def test_noise_curve_missing_fails(tmp_path):
    write_curve(tmp_path, "typ", 17.0)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.noise_curves(tmp_path, ["typ", "fast_hot"])


def test_noise_curve_short_of_the_band_fails(tmp_path):
    write_curve(tmp_path, "typ", 17.0, rows=[f"{f:.6e} 15 1 1 1 1" for f in (1e5, 1e6, 1e7)])
    with pytest.raises(datasheet.DatasheetError, match="does not rise"):
        datasheet.noise_curves(tmp_path, ["typ"])


def test_noise_curve_garbled_fails(tmp_path):
    write_curve(tmp_path, "typ", 17.0, rows=["1e5 15 1 1 1 1", "1e6 fifteen 1 1 1 1"])
    with pytest.raises(datasheet.MeasureError, match="not a row of numbers"):
        datasheet.noise_curves(tmp_path, ["typ"])


# Gm drain minimum from the mixer logs
def mixer_log(folder, corner, tailp, tailn):
    run = folder / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"No. of Data Rows : 4343\ntailp_min_v         =  {tailp} at=  1.2e-07\n"
                                 f"tailn_min_v         =  {tailn} at=  8.1e-08\ntailp_mean_v = 0.2 from= 3e-08 to= 1.3e-07\n")


@pytest.mark.parametrize("order", [(0.156, 0.148), (0.148, 0.156)])
def test_gm_drain_lower_side_in_both_orders(tmp_path, order):
    mixer_log(tmp_path, "typ", *order)
    mixer_log(tmp_path, "slow_cold", "1.6e-01", "3.2e-01")
    found = datasheet.gm_drain_minimum(tmp_path, ["typ", "slow_cold"])
    assert found == {"typ": 0.148, "slow_cold": 0.16}


def test_gm_drain_missing_corner_fails(tmp_path):
    mixer_log(tmp_path, "typ", 0.156, 0.148)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.gm_drain_minimum(tmp_path, ["typ", "fast_hot"])


def test_gm_drain_unprinted_side_fails(tmp_path):
    (tmp_path / "typ").mkdir()
    (tmp_path / "typ" / "run.log").write_text("tailp_min_v = 0.156 at= 1e-07\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.gm_drain_minimum(tmp_path, ["typ"])


def test_gm_drain_garbled_value_fails(tmp_path):
    mixer_log(tmp_path, "typ", "failed", 0.148)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.gm_drain_minimum(tmp_path, ["typ"])
