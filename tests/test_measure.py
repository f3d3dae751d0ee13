import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import synth  # noqa: E402

from mixmeas import operating  # noqa: E402
from mixmeas import (MeasureError, available_power_dbm, compression_point, dsb_noise_figure,  # noqa: E402
                     highpass_corner, last_period, mean_window, phase_margin, read_table, settle_time, tone, value_at, worst)
from mixmeas.__main__ import main  # noqa: E402


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    return found


# tone and gain
def test_tone_gain_and_offset(capsys, monkeypatch):
    path = synth.mixer_case("tone.txt", gate_mv=2.0, if_mv=25.0, offset_mv=40.0)
    table = read_table(path, 4)
    window = (100e-9, 300e-9)
    assert abs(tone(table[:, 0], table[:, 1], synth.RF, *window)) == pytest.approx(2e-3, rel=2e-3)
    assert abs(tone(table[:, 2], table[:, 3], synth.IF, *window)) == pytest.approx(25e-3, rel=2e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))
    assert main(["gain", "--file", "tone.txt"]) == 0
    found = figures(capsys)
    assert found["gain_db"] == pytest.approx(20 * math.log10(12.5), abs=0.02)


def test_tone_catches_factor_of_two():
    path = synth.mixer_case("tone_half.txt", gate_mv=4.0, if_mv=25.0, offset_mv=0.0)
    table = read_table(path, 4)
    gain = abs(tone(table[:, 2], table[:, 3], synth.IF, 100e-9, 300e-9)) / abs(tone(table[:, 0], table[:, 1], synth.RF, 100e-9, 300e-9))
    assert 20 * math.log10(gain) == pytest.approx(20 * math.log10(6.25), abs=0.02)
    assert abs(20 * math.log10(gain) - 20 * math.log10(12.5)) > 5


def test_gain_reads_the_last_if_period(capsys, monkeypatch):
    t = synth.times(300e-9, 20e-12)
    gates = 2e-3 * np.sin(2 * math.pi * synth.RF * t)
    output = np.where(t < 200e-9, 10e-3, 25e-3) * np.sin(2 * math.pi * synth.IF * t)
    path = synth.write("settling.txt", [t, gates, t, output])
    assert last_period(t, synth.IF) == pytest.approx((200e-9, 300e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(path.parent))
    assert main(["gain", "--file", "settling.txt"]) == 0
    assert figures(capsys)["gain_db"] == pytest.approx(20 * math.log10(12.5), abs=0.02)


def test_window_longer_than_the_run_fails():
    with pytest.raises(MeasureError, match="shorter than"):
        last_period(synth.times(50e-9, 20e-12), synth.IF)


def test_tone_needs_whole_periods():
    t = synth.times(300e-9, 20e-12)
    with pytest.raises(MeasureError, match="whole number"):
        tone(t, np.sin(t), synth.IF, 100e-9, 250e-9)


# corner
@pytest.mark.parametrize("corner_hz", [15e3, 40e3])
def test_corner_stable(corner_hz, capsys, monkeypatch):
    synth.highpass_case("hp.txt", corner_hz, 14.0)
    table = read_table(synth.FOLDER / "hp.txt", 3)
    assert highpass_corner(table[:, 0], table[:, 1] + 1j * table[:, 2], 1e6) == pytest.approx(corner_hz, rel=0.01)
    monkeypatch.setenv("SIGNOFF_DIR", str(synth.FOLDER))
    assert main(["corner", "--file", "hp.txt"]) == 0
    found = figures(capsys)
    assert found["corner_khz"] == pytest.approx(corner_hz / 1e3, rel=0.01)
    assert found["band_gain_db"] == pytest.approx(20 * math.log10(14.0), abs=0.01)


def test_corner_right_half_plane_fails(capsys, monkeypatch):
    synth.highpass_case("hp_rhp.txt", 15e3, 14.0, right_half=True)
    table = read_table(synth.FOLDER / "hp_rhp.txt", 3)
    with pytest.raises(MeasureError, match="right half plane"):
        highpass_corner(table[:, 0], table[:, 1] + 1j * table[:, 2], 1e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(synth.FOLDER))
    assert main(["corner", "--file", "hp_rhp.txt"]) == 1
    captured = capsys.readouterr()
    assert "right half plane" in captured.err
    assert "corner_khz" not in captured.out


def test_corner_inverted_response_is_still_stable():
    # An inverting pass band (a swapped output pair) keeps its phase lead, so it is no unstable loop.
    synth.highpass_case("hp_inverted.txt", 15e3, -14.0)
    table = read_table(synth.FOLDER / "hp_inverted.txt", 3)
    assert highpass_corner(table[:, 0], table[:, 1] + 1j * table[:, 2], 1e6) == pytest.approx(15e3, rel=0.01)


def test_corner_outside_sweep_fails():
    f = np.logspace(3, 7, 50)
    with pytest.raises(MeasureError, match="never falls"):
        highpass_corner(f, np.full(len(f), 3.0 + 0j), 1e6)


# phase margin
def test_phase_margin_known_loops():
    path = synth.loop_case("loop_one.txt", 1000.0, [10.0])
    table = read_table(path, 3)
    assert phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2]) == pytest.approx(90.0, abs=0.5)
    path = synth.loop_case("loop_two.txt", 1000.0, [10.0, 10e3])
    table = read_table(path, 3)
    # unity near 10 kHz: the second pole there leaves about 52 degrees
    expected = 180 - 90 - math.degrees(math.atan(7.86e3 / 10e3))
    assert phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2]) == pytest.approx(expected, abs=1.0)


def test_phase_margin_swapped_sign():
    path = synth.loop_case("loop_positive.txt", -1000.0, [10.0])
    table = read_table(path, 3)
    # the wrong polarity starts at -180 degrees and lags a further 90
    assert phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2]) == pytest.approx(-90.0, abs=0.5)


# settling
@pytest.mark.parametrize("start,final", [(0.3, 0.0), (-0.3, 0.0)])
def test_settle_either_edge(start, final):
    tau, release, band = 20e-9, 50e-9, 0.02
    path = synth.settle_case(f"settle_{start:+}.txt", start, final, tau, release)
    table = read_table(path, 2)
    expected = tau * math.log(abs(start - final) / band)
    assert settle_time(table[:, 0], table[:, 1], final, band, release) == pytest.approx(expected, rel=0.02)


def test_settle_from_wrong_edge_is_caught():
    tau, release, band = 20e-9, 50e-9, 0.02
    table = read_table(synth.settle_case("settle_edge.txt", 0.3, 0.0, tau, release), 2)
    right = settle_time(table[:, 0], table[:, 1], 0.0, band, release)
    early = settle_time(table[:, 0], table[:, 1], 0.0, band, 0.0)
    assert early - right == pytest.approx(release, rel=0.01)


def test_settle_never_settles_fails():
    table = read_table(synth.settle_case("settle_never.txt", 0.3, 0.1, 20e-9, 50e-9), 2)
    with pytest.raises(MeasureError, match="still"):
        settle_time(table[:, 0], table[:, 1], 0.0, 0.02, 50e-9)


# mean current
def test_mean_current_with_ripple(capsys, monkeypatch):
    synth.supply_case("supply.txt", 1.2e-6, 38e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(synth.FOLDER))
    assert main(["supply", "--file", "supply.txt", "--last", "100e-9", "--scale", "1e6", "--name", "idd_ua"]) == 0
    assert figures(capsys)["idd_ua"] == pytest.approx(1.2, abs=0.05)


def test_mean_window_value():
    t = np.linspace(0, 1, 101)
    assert mean_window(t, 2 * t, 0.0, 1.0) == pytest.approx(1.0)
    assert mean_window(t, 2 * t, 0.5, 1.0) == pytest.approx(1.5)


# worst of two
@pytest.mark.parametrize("values", [(1.5, 3.5), (3.5, 1.5)])
def test_worst_in_both_orders(values):
    assert worst(values, "max") == 3.5
    assert worst(values, "min") == 1.5


# noise figure
BOLTZMANN = 1.380649e-23


def source_density(kelvin, to_gates=0.5):
    return math.sqrt(4 * BOLTZMANN * kelvin * 100.0 * to_gates ** 2)


def test_noise_figure_takes_out_the_source_resistors():
    density = 3 * source_density(290.0) * 10.0
    with_share = dsb_noise_figure(density / math.sqrt(0.5), [density / math.sqrt(1.0)], 10.0, 0.5, 100.0)
    assert with_share == pytest.approx(10.912, abs=0.005)
    assert dsb_noise_figure(density, [], 10.0, 0.5, 100.0) == pytest.approx(10.912, abs=0.005)


@pytest.mark.parametrize("gate_factor,expected", [(1.5, 10 * math.log10(1 + 2.25) + 10 * math.log10(math.pi ** 2 / 8)),
                                                  (6.0, 10 * math.log10(1 + 36) + 10 * math.log10(math.pi ** 2 / 8))])
def test_noise_figure_catches_factor_of_two(gate_factor, expected):
    density = gate_factor * source_density(290.0) * 10.0
    assert dsb_noise_figure(density, [], 10.0, 0.5, 100.0) == pytest.approx(expected, abs=0.005)
    assert dsb_noise_figure(density, [], 20.0, 0.5, 100.0) < expected - 2
    assert dsb_noise_figure(density, [], 10.0, 1.0, 100.0) < expected - 2


def test_noise_figure_source_share_too_large_fails():
    with pytest.raises(MeasureError, match="source resistors"):
        dsb_noise_figure(1e-9, [0.8e-9, 0.8e-9], 10.0, 0.5, 100.0)


def test_value_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        value_at(np.array([1.0, 2.0]), np.array([3.0, 4.0]), 0.5, "test")


# compression and power
def test_available_power():
    assert available_power_dbm(math.sqrt(0.4)) == pytest.approx(10 * math.log10(2 * 0.4 / 400 / 1e-3))


def test_compression_point():
    power = np.arange(-40, -5, 5.0)
    gain = 20 - 0.1 * np.exp((power + 40) / 6)
    found = compression_point(power, gain)
    assert 20 - 0.1 * np.exp((found + 40) / 6) == pytest.approx(gain[0] - 1, abs=0.15)


# bad input
def test_missing_file_fails(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(synth.FOLDER))
    assert main(["gain", "--file", "absent.txt"]) == 1
    assert "no such data file" in capsys.readouterr().err


def test_garbled_file_fails(capsys, monkeypatch):
    synth.garbled_case("garbled.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(synth.FOLDER))
    assert main(["gain", "--file", "garbled.txt"]) == 1
    assert "not a row of numbers" in capsys.readouterr().err


def test_wrong_column_count_fails():
    path = synth.write("narrow.txt", [np.arange(3.0), np.arange(3.0)])
    with pytest.raises(MeasureError, match="columns"):
        read_table(path, 4)


# operating points from a netlist
HELD = Path(__file__).resolve().parent / "cases" / "held_netlist.spice"


def held_devices():
    subcircuits = operating.read_subcircuits(HELD)
    return operating.expand(subcircuits, [("xdut", ["vdd", "0", "a", "b", "pdb"], "top")])


def test_netlist_expansion_names_nets_from_the_top():
    devices = {device.path: device for device in held_devices()}
    assert len(devices) == 8
    inject = devices["xdut.xleft.xinject"]
    assert (inject.drain, inject.gate, inject.source, inject.model) == ("xdut.ifp", "xdut.xleft.inj", "vdd", "sg13_lv_pmos")
    assert devices["xdut.xright.xinput"].source == "xdut.xright.tail"
    assert devices["xdut.xright.xfoot"].gate == "pdb"
    assert devices["xdut.xleft.xfoot"].source == "0"


def test_netlist_unknown_block_fails():
    with pytest.raises(MeasureError, match="no netlist defines"):
        operating.expand(operating.read_subcircuits(HELD), [("xdut", ["vdd", "0", "a", "b", "pdb"], "absent")])


def test_netlist_wrong_port_count_fails():
    with pytest.raises(MeasureError, match="ports"):
        operating.expand(operating.read_subcircuits(HELD), [("xdut", ["vdd", "0", "a", "pdb"], "top")])


def held_phase(margins, currents=None):
    """Printed values for the held netlist: margin per device path, in volts."""
    phase = {}
    for device in held_devices():
        margin = margins.get(device.path, 0.3)
        phase[device.probe("ids").lower()] = (currents or {}).get(device.path, 1e-4)
        phase[device.probe("vds").lower()] = 0.2 + margin
        phase[device.probe("vdss").lower()] = 0.2
    return phase


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_smallest_in_both_orders(order):
    phases = [held_phase({"xdut.xleft.xinput": 0.12}), held_phase({"xdut.xright.xload": 0.07})][::order]
    found = operating.headroom(held_devices(), phases, {"all": "xdut."})
    assert found["all"][0] == pytest.approx(0.07)
    assert found["all"][1] == "xdut.xright.xload"


def test_headroom_skips_switches_and_idle_devices():
    phase = held_phase({"xdut.xleft.xfoot": -0.15, "xdut.xright.xinject": -0.1, "xdut.xleft.xload": 0.09},
                       {"xdut.xright.xinject": 1e-9})
    found = operating.headroom(held_devices(), [phase], {"all": "xdut."})
    assert found["all"][0] == pytest.approx(0.09)


def test_headroom_missing_value_fails():
    phase = held_phase({})
    del phase[held_devices()[0].probe("vdss").lower()]
    with pytest.raises(MeasureError, match="not printed"):
        operating.headroom(held_devices(), [phase], {"all": "xdut."})


def test_headroom_empty_scope_fails():
    with pytest.raises(MeasureError, match="no saturated device"):
        operating.headroom(held_devices(), [held_phase({})], {"all": "xdut.", "none": "xother."})


@pytest.mark.parametrize("order", [1, -1])
def test_load_share_smallest_in_both_orders(order):
    currents = {"xdut.xleft.xload": 3e-4, "xdut.xleft.xinject": 1e-4, "xdut.xright.xload": 2e-4, "xdut.xright.xinject": 2e-4}
    other = dict(currents, **{"xdut.xleft.xload": 1e-4, "xdut.xleft.xinject": 3e-4})
    phases = [held_phase({}, currents), held_phase({}, other)][::order]
    devices = held_devices()
    for device in devices:
        device.gate = {"xdut.xleft.bias": "xdut.xleft.gate", "xdut.xright.bias": "xdut.xright.gate",
                       "xdut.xleft.inj": "xdut_gn", "xdut.xright.inj": "xdut_gp"}.get(device.gate, device.gate)
    assert operating.load_share(devices, phases, ("xdut.ifp", "xdut.ifn")) == pytest.approx(25.0)


def test_load_share_without_injection_fails():
    with pytest.raises(MeasureError, match="no load or no injection"):
        operating.load_share(held_devices(), [held_phase({})], ("xdut.ifp", "xdut.ifn"))


@pytest.mark.parametrize("order", [1, -1])
def test_offset_worse_phase_in_both_orders(order):
    phases = [{"v(ifp)": 0.602, "v(ifn)": 0.600}, {"v(ifp)": 0.597, "v(ifn)": 0.601}][::order]
    assert operating.held_offsets(phases) == pytest.approx([2.0, 4.0][::order])
    assert worst(operating.held_offsets(phases), "max") == pytest.approx(4.0)


def test_printed_phases_parse_and_count():
    text = "phase = 0\nv(ifp) = 6.0e-01\nv(ifn) = 5.98e-01\nphase = 1\nv(ifp) = 5.99e-01\nv(ifn) = 6.01e-01\n"
    phases = operating.parse_phases(text, 2)
    assert phases[1]["v(ifn)"] == pytest.approx(0.601)
    with pytest.raises(MeasureError, match="2 operating points printed where 3"):
        operating.parse_phases(text, 3)
    with pytest.raises(MeasureError, match="not a number"):
        operating.parse_phases("phase = 0\nv(ifp) = nonsense\n", 1)


def test_sweep_points_parse_by_name():
    text = ("phase = 0\nv(ifp)[0] = 6.0e-01\n@n.xdut.x1.nsg13_lv_pmos[ids][0] = -2.5e-04\n"
            "phase = 1\nv(ifp)[last] = 5.99e-01\n@n.xdut.x1.nsg13_lv_pmos[ids][last] = -2.4e-04\n")
    phases = operating.parse_phases(text, 2)
    assert phases[0]["v(ifp)"] == pytest.approx(0.600)
    assert phases[1]["@n.xdut.x1.nsg13_lv_pmos[ids]"] == pytest.approx(-2.4e-4)


@pytest.mark.parametrize("levels, fails", [((1.05, 0.55, 0.55, 1.05), False), ((0.55, 1.05, 1.05, 0.55), True),
                                           ((1.05, 0.55, 0.55, 0.55), True)])
def test_held_lo_checked_in_each_phase(levels, fails):
    phases = [{"v(lop)": levels[0], "v(lon)": levels[1]}, {"v(lop)": levels[2], "v(lon)": levels[3]}]
    if fails:
        with pytest.raises(MeasureError, match="held LO"):
            operating.check_held_lo(phases)
    else:
        operating.check_held_lo(phases)


@pytest.mark.parametrize("last, fails", [(0.8, False), (0.55, True), (1.05, True)])
def test_crossing_sweep_ends_at_the_crossing(last, fails):
    from mixmeas import __main__ as cli
    phases = [{"v(lop)": 1.05, "v(lon)": 0.55}, {"v(lop)": last, "v(lon)": 0.8}]
    if fails:
        with pytest.raises(MeasureError, match="phase 2"):
            operating.check_held_lo(phases, cli.CROSSING_LO)
    else:
        operating.check_held_lo(phases, cli.CROSSING_LO)
    assert cli.CROSSING_SWEEP[2] == 0.8


def test_held_lo_unprinted_fails():
    with pytest.raises(MeasureError, match="v\\(lon\\) was not printed"):
        operating.check_held_lo([{"v(lop)": 1.05}, {"v(lop)": 0.55, "v(lon)": 1.05}])


def test_held_deck_sweeps_the_lo_once(tmp_path):
    template = tmp_path / "held.sp"
    template.write_text("held\nvlop los_p 0 dc 1.05\nelon los_n lomid los_p 0 -1\nvlomid lomid 0 1.6\n.end\n")
    device = operating.Device("xdut.x1", "sg13_lv_pmos", "ifp", "gate", "vdd")
    deck = operating.held_deck(template, "header.spice", "netlist.spice", set(), [device], parameters=("ids",))
    assert deck.count("\ndc vlop 1.05 0.55 -0.125\n") == 1 and "\nop\n" not in deck
    assert "print @n.xdut.x1.nsg13_lv_pmos[ids][0]" in deck and "print v(ifn)[last]" in deck


def test_inline_drops_the_blocks_a_netlist_defines(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {HELD.relative_to(Path.cwd()) if HELD.is_relative_to(Path.cwd()) else HELD}\n.end\n")
    text = operating.inline(deck, {"pair"})
    assert ".subckt top" in text and ".subckt pair" not in text and "xinput" not in text
