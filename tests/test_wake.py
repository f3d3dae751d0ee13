"""Wake-up measurements on synthetic records."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import synth  # noqa: E402
import wake_synth  # noqa: E402

from mixmeas import MeasureError, read_table, wake  # noqa: E402
from mixmeas.__main__ import main  # noqa: E402


# edges
def test_crossing_finds_each_edge():
    t = np.linspace(0, 4e-6, 401)
    v = np.interp(t, [0, 1e-6, 2e-6, 3e-6], [0, 1.2, 1.2, 0])
    assert wake.crossing(t, v, 0.6, "rise") == pytest.approx(0.5e-6, rel=1e-6)
    assert wake.crossing(t, v, 0.6, "fall") == pytest.approx(2.5e-6, rel=1e-6)
    assert wake.crossing(t, v, 0.3, "fall", after=2.6e-6) == pytest.approx(2.75e-6, rel=1e-6)


def test_crossing_without_edge_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        wake.crossing(t, np.zeros_like(t), 0.6, "rise")
    with pytest.raises(MeasureError):
        wake.crossing(t, t * 1e6, 0.6, "rise", after=0.9e-6)
    with pytest.raises(MeasureError):
        wake.crossing(t, t * 1e6, 0.6, "up")


# sequence times and offset at READY
def test_wake_times_and_offset_known():
    table = read_table(synth.wake_case("wake_known.txt"), 8)
    times = wake.wake_times(table, 1.2)
    assert times["release"] == pytest.approx(0.4e-6 + 0.1e-9, abs=1e-9)
    assert times["fast_rise"] == pytest.approx(0.65e-6 + 0.1e-9, abs=1e-9)
    assert times["fast_fall"] == pytest.approx(3.35e-6 + 0.1e-9, abs=1e-9)
    assert times["ready"] == pytest.approx(3.85e-6 + 0.1e-9, abs=1e-9)
    expected = 4.0 + 140.0 * math.exp(-2.7 / 0.5) * math.exp(-(0.5 + 1e-4) / 10)
    assert wake.offset_at(table, times["ready"]) * 1e3 == pytest.approx(expected, rel=2e-3)


def test_offset_catches_slower_fast_phase():
    table = read_table(synth.wake_case("wake_slow.txt", tau_fast=1e-6), 8)
    found = wake.offset_at(table, wake.wake_times(table, 1.2)["ready"]) * 1e3 - 4.0
    assert found == pytest.approx(140.0 * math.exp(-2.7) * math.exp(-0.05), rel=2e-3)
    assert found > 10 * 140.0 * math.exp(-2.7 / 0.5)


def test_ready_before_fast_falls_fails():
    table = read_table(synth.wake_case("wake_early.txt", ready=2e-6), 8)
    with pytest.raises(MeasureError):
        wake.wake_times(table, 1.2)


def test_offset_averages_the_lo_ripple():
    table = read_table(wake_synth.ripple_case("wake_ripple.txt", 2.0), 8)
    ready = wake.wake_times(table, 1.2)["ready"]
    expected = 4.0 + 140.0 * math.exp(-2.7 / 0.5) * math.exp(-(ready - 3.35e-6 - 0.1e-9) / 10e-6)
    assert wake.offset_at(table, ready) * 1e3 == pytest.approx(expected, abs=0.01)


def test_offset_outside_run_fails():
    table = read_table(synth.wake_case("wake_short.txt"), 8)
    with pytest.raises(MeasureError):
        wake.offset_at(table, 6e-6)


# planted offset current
def test_planted_current_known():
    assert wake.planted_current(100e-3, 2220.0) == pytest.approx(45.045e-6, rel=1e-4)
    assert wake.planted_current(100e-3, 2220.0) > 100e-3 / 3782.0


def test_planted_current_needs_positive_inputs():
    for size, resistance in ((0.0, 2220.0), (-0.1, 2220.0), (0.1, 0.0), (float("nan"), 2220.0)):
        with pytest.raises(MeasureError):
            wake.planted_current(size, resistance)


# worse polarity
def test_worse_polarity_in_both_orders():
    assert wake.worse_polarity({"positive": 0.5e-3, "negative": -1.2e-3}) == ("negative", pytest.approx(1.2e-3))
    assert wake.worse_polarity({"positive": -1.2e-3, "negative": 0.5e-3}) == ("positive", pytest.approx(1.2e-3))
    assert wake.worse_polarity({"negative": 0.5e-3, "positive": 0.7e-3}) == ("positive", pytest.approx(0.7e-3))


def test_worse_polarity_needs_finite_values():
    with pytest.raises(MeasureError):
        wake.worse_polarity({})
    with pytest.raises(MeasureError):
        wake.worse_polarity({"positive": float("nan"), "negative": 1e-3})


# ngspice output
def test_printed_value():
    log = "Circuit: settled\nv(ifp)-v(ifn) = 4.321000e-03\n"
    assert wake.printed_value(log, "v(ifp)-v(ifn)") == pytest.approx(4.321e-3)
    with pytest.raises(MeasureError):
        wake.printed_value("no value here\n", "v(ifp)-v(ifn)")
    with pytest.raises(MeasureError):
        wake.printed_value("v(ifp)-v(ifn) = garbage\n", "v(ifp)-v(ifn)")
    with pytest.raises(MeasureError):
        wake.printed_value(log + log, "v(ifp)-v(ifn)")


def test_garbled_record_fails():
    path = synth.FOLDER / "wake_garbled.txt"
    path.write_text("0 0 0 1.2 0 0 0 0\n1e-9 0 1e-9 1.2 1e-9 0\n")
    with pytest.raises(MeasureError):
        read_table(path, 8)


# missing inputs
def test_missing_sequencer_source_fails(tmp_path):
    with pytest.raises(MeasureError):
        wake.compile_sequencer(tmp_path, [tmp_path / "none.sv"])


def test_wake_without_corner_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    arguments = ["wake", "--deck", "benches/wake.sp", "--final", "benches/wake_final.sp", "--rtl", "rtl/none.sv",
                 "--wrapper", "benches/wake/wake_cosim.sv", "--draws", "benches/open_offset.sp"]
    assert main(arguments) == 1


# modes comparison
def test_offset_after_fall_known():
    t = np.linspace(0, 2e-6, 20001)
    out = np.where(t < 1.05e-6, 5e-3, 2e-3)
    table = np.column_stack([t, out])
    assert wake.offset_after_fall(table, 1e-6) == pytest.approx(2e-3, abs=1e-9)
    assert wake.offset_after_fall(table, 0.5e-6, delay=0.0) == pytest.approx(5e-3, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.00e-3, 1.05e-3), (1.05e-3, 1.00e-3)])
def test_relative_difference_in_both_orders(first, second):
    assert wake.relative_difference(first, second) == pytest.approx(0.05 / 1.05)


def test_relative_difference_of_nothing_fails():
    with pytest.raises(MeasureError):
        wake.relative_difference(0.0, 0.0)
    with pytest.raises(MeasureError):
        wake.relative_difference(math.nan, 1.0)
