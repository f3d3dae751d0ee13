"""Transistor wake-up measurements on synthetic records."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import synth  # noqa: E402

from mixmeas import MeasureError, read_table  # noqa: E402
from mixmeas import wake_transistors as wt  # noqa: E402
from mixmeas.__main__ import main  # noqa: E402

LO = 2.44e9
FILTER_TAU = 317e-6


def axis(stop, step, seed):
    """Uneven simulator steps that reach stop without a gap before it."""
    t = synth.times(1.1 * stop, step, seed)
    return np.append(t[t < stop], stop)


def linear_loop(open_offset, loop_gain):
    """Mean output against the filter voltage of a loop that is linear."""
    return lambda filtered: open_offset - loop_gain * filtered


def bent_loop(open_offset, loop_gain, knee):
    """A loop whose correction saturates, as a sense pair does."""
    return lambda filtered: open_offset - loop_gain * knee * math.tanh(filtered / knee)


def filter_record(name, output_at, start, stop=200e-9, seed=3):
    """A filter run: output settling to output_at(filter) with LO ripple, the filter drifting towards it."""
    t = axis(stop, 20e-12, seed)
    settled = output_at(start)
    output = settled + 4e-3 * np.exp(-t / 15e-9) + 3e-3 * np.sin(2 * math.pi * LO * t) \
        + 1.5e-3 * np.sin(4 * math.pi * LO * t + 0.4)
    filtered = start + (settled - start) * t / FILTER_TAU
    return synth.write(name, [t, output, t, filtered])


def drifted(output_at, start, stop=200e-9):
    """Mean filter voltage of a synthetic filter run over the measurement's window."""
    middle = stop - wt.FINAL_WINDOW / 2
    return start + (output_at(start) - start) * middle / FILTER_TAU


def synthetic_run(output_at, names):
    """The filter run of the measurement, played by a synthetic record."""
    def run(start):
        path = filter_record(f"final_{len(names)}.txt", output_at, start)
        names.append(path)
        return wt.filter_drive(read_table(path, 4))
    return run


def settle(output_at, stop=400e-6, step=50e-9):
    """Filter voltage after a long run of the loop's integrator from a discharged filter."""
    filtered = 0.0
    for _ in range(int(stop / step)):
        filtered += (output_at(filtered) - filtered) * step / (FILTER_TAU / (1 + 30))
    return filtered


# filter drive
def test_drive_known():
    output_at = linear_loop(0.06, 30)
    table = read_table(filter_record("drive.txt", output_at, 1e-3), 4)
    filtered, drive = wt.filter_drive(table)
    assert filtered == pytest.approx(drifted(output_at, 1e-3), abs=0.1e-6)
    assert drive == pytest.approx(0.06 - 30e-3 - drifted(output_at, 1e-3), abs=2e-6)


def test_drive_sign_follows_the_filter():
    output_at = linear_loop(0.06, 30)
    below = wt.filter_drive(read_table(filter_record("drive_low.txt", output_at, 0.0), 4))[1]
    above = wt.filter_drive(read_table(filter_record("drive_high.txt", output_at, 4e-3), 4))[1]
    assert below == pytest.approx(0.06 - drifted(output_at, 0.0), abs=2e-6)
    assert above == pytest.approx(0.06 - 30 * 4e-3 - drifted(output_at, 4e-3), abs=2e-6)
    assert below > 0 > above


def test_drive_of_garbled_record_fails():
    path = synth.FOLDER / "drive_garbled.txt"
    path.write_text("0 0.1 0 0.0\n1e-9 0.1 1e-9\n")
    with pytest.raises(MeasureError):
        wt.filter_drive(read_table(path, 4))


def test_drive_of_short_record_fails():
    table = read_table(filter_record("drive_short.txt", linear_loop(0.06, 30), 0.0, stop=20e-9), 4)
    with pytest.raises(MeasureError):
        wt.filter_drive(table)


# settled offset
@pytest.mark.parametrize("open_offset", [0.06, -0.09])
def test_final_offset_of_a_linear_loop(open_offset):
    names = []
    found, points = wt.final_offset(synthetic_run(linear_loop(open_offset, 30), names))
    assert found == pytest.approx(open_offset / 31, abs=5e-6)
    assert len(points) == len(names) <= 4
    assert abs(points[-1][1]) <= wt.DRIVE_TOLERANCE


def test_final_offset_matches_a_long_settling():
    output_at = bent_loop(0.09, 30, 0.02)
    known = settle(output_at)
    assert output_at(known) == pytest.approx(known, abs=1e-7)
    found, _ = wt.final_offset(synthetic_run(output_at, []))
    assert found == pytest.approx(known, abs=2e-5)


def test_final_offset_of_a_settled_start():
    found, points = wt.final_offset(synthetic_run(linear_loop(0.2e-3, 30), []))
    assert len(points) == 1
    assert found == pytest.approx(0.0, abs=1e-6)


def test_final_offset_of_positive_feedback_fails():
    with pytest.raises(MeasureError, match="rises"):
        wt.final_offset(synthetic_run(lambda filtered: 0.05 + 30 * filtered, []))


def test_final_offset_that_never_settles_fails():
    calls = []

    def wandering(start):
        calls.append(start)
        return start, 0.05 - 31 * start + (0.01 if len(calls) % 2 else -0.01)

    with pytest.raises(MeasureError, match="still"):
        wt.final_offset(wandering)
    assert len(calls) == wt.MOST_RUNS


@pytest.mark.parametrize("order", [1, -1])
def test_secant_uses_the_two_smallest_drives_in_either_order(order):
    points = [(0.0, 0.09), (3e-3, -1e-3), (2.5e-3, 0.5e-3), (-1e-3, 0.2)][::order]
    assert wt.secant_root(points) == pytest.approx(2.5e-3 + 0.5e-3 * 0.5e-3 / 1.5e-3, abs=1e-9)


def test_secant_needs_two_distinct_points():
    with pytest.raises(MeasureError):
        wt.secant_root([(0.0, 0.05)])
    with pytest.raises(MeasureError):
        wt.secant_root([(1e-3, 0.05), (1e-3, 0.04)])
    with pytest.raises(MeasureError):
        wt.secant_root([(0.0, float("nan")), (1e-3, 0.04)])


# wake record
FAST_TAU = 0.6e-6
IF = 10e6


def wake_record(name, ready=3.2e-6, fall=2.7e-6, final=2e-3, vdd=1.08, stop=None, decay=0.08, tau=FAST_TAU,
                gate_mv=1.0, if_mv=10.0):
    """pd released at 20 ns, fast from 0.27 us to fall, ready at ready, a tone at the gates from READY on.

    The output holds decay until fast rises, then settles towards final with tau.
    """
    stop = stop or ready + 125e-9
    t = axis(stop, 20e-12, seed=5)

    def level(at):
        return np.clip((t - at) / 200e-12 + 0.5, 0, 1)

    pd = vdd * (1 - level(20e-9))
    fast = vdd * level(0.27e-6) * (1 - level(fall))
    up = vdd * level(ready)
    settling = np.where(t < 0.27e-6, 1.0, np.exp(-(t - 0.27e-6) / tau))
    tone_on = np.clip((t - ready) / 200e-12, 0, 1)
    gates = gate_mv * 1e-3 * tone_on * np.sin(2 * math.pi * synth.RF * t + 0.3)
    output = final + decay * settling + 0.5e-3 * np.sin(2 * math.pi * LO * t) \
        + if_mv * 1e-3 * tone_on * np.sin(2 * math.pi * IF * t - 1.1)
    filtered = final + 0.07 * settling
    return synth.write(name, [t, output, t, filtered, t, pd, t, fast, t, up, t, gates])


def test_wake_figures_known():
    table = read_table(wake_record("wake_tr_known.txt"), 12)
    found = wt.wake_figures(table, 1.08)
    assert found["release"] == pytest.approx(20e-9, abs=20e-12)
    assert found["fast_rise"] == pytest.approx(0.27e-6, abs=20e-12)
    assert found["fast_fall"] == pytest.approx(2.7e-6, abs=20e-12)
    assert found["ready"] == pytest.approx(3.2e-6, abs=20e-12)
    window = np.linspace(3.2e-6 - wt.READY_WINDOW, 3.2e-6, 2001)
    expected = np.mean(2e-3 + 0.08 * np.exp(-(window - 0.27e-6) / FAST_TAU))
    assert found["offset"] == pytest.approx(expected, abs=20e-6)
    assert found["fast_tau"] == pytest.approx(FAST_TAU, rel=0.01)
    assert found["gain_db"] == pytest.approx(20.0, abs=0.05)


def test_wake_figures_catch_a_later_ready():
    early = wt.wake_figures(read_table(wake_record("wake_tr_early.txt", ready=3.0e-6), 12), 1.08)
    late = wt.wake_figures(read_table(wake_record("wake_tr_late.txt", ready=3.6e-6), 12), 1.08)
    assert late["ready"] - early["ready"] == pytest.approx(0.6e-6, abs=50e-12)
    assert early["offset"] > late["offset"] > 2e-3


def test_ready_before_fast_falls_fails():
    with pytest.raises(MeasureError, match="before fast fell"):
        wt.wake_figures(read_table(wake_record("wake_tr_swapped.txt", ready=2.5e-6, stop=3e-6), 12), 1.08)


def test_record_without_ready_fails():
    table = read_table(wake_record("wake_tr_open.txt", ready=4e-6, stop=3.5e-6), 12)
    with pytest.raises(MeasureError):
        wt.wake_figures(table, 1.08)


def test_record_without_the_gate_column_fails():
    path = wake_record("wake_tr_no_gates.txt")
    table = np.loadtxt(path)[:, :10]
    np.savetxt(path, table, fmt="%.9e")
    with pytest.raises(MeasureError, match="10 columns"):
        read_table(path, 12)


# fast-phase decay
@pytest.mark.parametrize("decay", [0.004, -0.003])
def test_fast_decay_known(decay):
    found = wt.wake_figures(read_table(wake_record(f"wake_tr_decay_{decay}.txt", decay=decay), 12), 1.08)
    assert found["fast_tau"] == pytest.approx(FAST_TAU, rel=0.01)
    assert found["fast_amplitude"] * decay > 0


@pytest.mark.parametrize("tau", [0.3e-6, 1.2e-6])
def test_fast_decay_follows_tau(tau):
    found = wt.wake_figures(read_table(wake_record(f"wake_tr_tau_{tau}.txt", tau=tau), 12), 1.08)
    assert found["fast_tau"] == pytest.approx(tau, rel=0.01)


def test_fit_of_a_known_exponential():
    x = np.linspace(0.0, 5e-6, 400)
    found = wt.fit_decay(x, 1e-4 + 2e-3 * np.exp(-x / 0.77e-6))
    assert found["tau"] == pytest.approx(0.77e-6, rel=1e-4)
    assert found["amplitude"] == pytest.approx(2e-3, rel=1e-4)
    assert found["final"] == pytest.approx(1e-4, abs=1e-8)


def test_fit_of_a_flat_record_fails():
    x = np.linspace(0.0, 5e-6, 400)
    with pytest.raises(MeasureError):
        wt.fit_decay(x, 1e-4 + 1e-6 * np.sin(2 * math.pi * x / 1e-6))


def test_decay_needs_the_fast_window_inside_the_run():
    t = np.linspace(0.0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        wt.fast_decay(t, np.exp(-t / 1e-7), 0.5e-6, 2e-6)


# gain after READY
@pytest.mark.parametrize("gate_mv, if_mv, expected", [(1.0, 10.0, 20.0), (20.0, 10.0, -6.0206)])
def test_gain_after_ready_known(gate_mv, if_mv, expected):
    table = read_table(wake_record(f"wake_tr_gain_{gate_mv}.txt", gate_mv=gate_mv, if_mv=if_mv), 12)
    found = wt.wake_figures(table, 1.08)
    assert found["gain_db"] == pytest.approx(expected, abs=0.05)
    assert found["gain_start"] >= found["ready"] + wt.TONE_SETTLE


def test_gain_window_too_close_to_ready_fails():
    table = read_table(wake_record("wake_tr_short_tone.txt", stop=3.2e-6 + 105e-9), 12)
    with pytest.raises(MeasureError, match="within"):
        wt.wake_figures(table, 1.08)


# deck text
def test_filter_start_is_set(tmp_path):
    template = tmp_path / "final.sp"
    template.write_text("title\n.param rfpeak=0\n.param filter_start=0\n.ic v(a)={vcm+filter_start/2}\n")
    text = wt.start_filter(template, -2.5e-3)
    assert ".param filter_start=-0.0025\n" in text
    assert ".param rfpeak=0" in text


@pytest.mark.parametrize("body", ["title\n.param rfpeak=0\n", "title\n.param filter_start=0\n.param filter_start=1\n"])
def test_filter_start_needs_one_line(tmp_path, body):
    template = tmp_path / "final.sp"
    template.write_text(body)
    with pytest.raises(MeasureError):
        wt.start_filter(template, 1e-3)


def test_sequencer_include_is_replaced(tmp_path):
    template = tmp_path / "wake.sp"
    template.write_text("title\n.include benches/include/macro.sp\n.include build/flow/wake_sequencer.spice\n.end\n")
    netlist = tmp_path / "short" / "wake_sequencer.spice"
    netlist.parent.mkdir()
    netlist.write_text("* short\n")
    text = wt.sequencer_template(template, netlist, tmp_path).read_text()
    assert f".include {netlist.resolve()}\n" in text
    assert "build/flow" not in text and ".include benches/include/macro.sp" in text


def test_sequencer_must_exist_and_be_included_once(tmp_path):
    template = tmp_path / "wake.sp"
    template.write_text("title\n.include benches/include/macro.sp\n.end\n")
    netlist = tmp_path / "wake_sequencer.spice"
    with pytest.raises(MeasureError, match="no sequencer"):
        wt.sequencer_template(template, netlist, tmp_path)
    netlist.write_text("* seq\n")
    with pytest.raises(MeasureError, match="0 includes"):
        wt.sequencer_template(template, netlist, tmp_path)


# command line
def test_command_needs_the_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["wake-transistors", "--deck", "benches/wake_transistors.sp", "--final",
                 "benches/wake_transistors_final.sp", "--draws", "benches/open_offset.sp",
                 "--sequencer", "build/flow/wake_sequencer.spice"]) == 1

