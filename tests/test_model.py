import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import model_synth  # noqa: E402
import synth  # noqa: E402

from mixmeas import MeasureError, read_table  # noqa: E402
from mixmeas import model  # noqa: E402


# filter pole
def test_lowpass_corner_finds_the_pole():
    f, (h,) = model.complex_table(model_synth.lowpass_case("pole.txt", 506.0), 1)
    assert model.lowpass_corner(f, h) == pytest.approx(506.0, rel=0.01)
    f, (h,) = model.complex_table(model_synth.lowpass_case("pole_gain.txt", 9.7e3, gain=-3.0), 1)
    assert model.lowpass_corner(f, h) == pytest.approx(9.7e3, rel=0.01)


def test_lowpass_corner_needs_a_falling_response():
    f = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError):
        model.lowpass_corner(f, np.ones(len(f)))
    with pytest.raises(MeasureError):
        model.lowpass_corner(f, np.full(len(f), np.nan))


# output resistance
def test_output_resistance_below_the_pole():
    f = np.logspace(0, 8, 161)
    impedance = 3.6e3 / (1 + 2j * math.pi * f * 3.6e3 * 2e-12)
    assert model.output_resistance(f, impedance) == pytest.approx(3.6e3, rel=1e-3)


# Gm pair
def test_transconductance_at_the_rf():
    f = np.logspace(6, 10, 161)
    response = -18e-3 * (1 + 1j * f / 20e9)
    assert model.transconductance(f, response) == pytest.approx(18e-3 * abs(1 + 2.45e9j / 20e9), rel=1e-3)
    with pytest.raises(MeasureError):
        model.transconductance(f, np.zeros(len(f)))
    with pytest.raises(MeasureError):
        model.transconductance(f[:100], response[:100])


# quad with the LO running
def test_quad_efficiency_known():
    for eta in (0.83, 0.62):
        table = read_table(model_synth.quad_case(f"quad_{eta}.txt", eta), 4)
        assert model.quad_efficiency(table[:, 0], table[:, 1], table[:, 3]) == pytest.approx(eta, rel=2e-3)


def test_quad_efficiency_without_current_fails():
    table = read_table(model_synth.quad_case("quad_dead.txt", 0.8), 4)
    with pytest.raises(MeasureError):
        model.quad_efficiency(table[:, 0], np.zeros(len(table)), table[:, 3])
    with pytest.raises(MeasureError):
        model.quad_efficiency(table[:, 0], table[:, 1], np.zeros(len(table)))


# loads with the LO running
def test_running_load_reads_dc_and_if():
    impedance = 2350 * np.exp(-0.225j)
    table = read_table(model_synth.load_case("load.txt", 2240.0, impedance), 4)
    r_run, found = model.running_load(table[:, 0], table[:, 1], table[:, 3])
    assert r_run == pytest.approx(2240.0, rel=2e-3)
    assert abs(found) == pytest.approx(2350.0, rel=2e-3)
    assert np.angle(found) == pytest.approx(-0.225, abs=2e-3)


def test_running_load_without_test_current_fails():
    table = read_table(model_synth.load_case("load_none.txt", 2240.0, 2350.0, current=0.0), 4)
    with pytest.raises(MeasureError):
        model.running_load(table[:, 0], table[:, 1], table[:, 3])
    table = read_table(model_synth.load_case("load_notone.txt", 2240.0, 2350.0, tone=0.0), 4)
    with pytest.raises(MeasureError):
        model.running_load(table[:, 0], table[:, 1], table[:, 3])


@pytest.mark.parametrize("g_if", [-30e-6, 40e-6])
def test_output_network_meets_both_admittances(g_if):
    r_run, capacitance = 2240.0, 1.5e-12
    s = 2j * math.pi * model.INTERMEDIATE
    tau = 1 / (2 * math.pi * model.IF_CORNER)
    admittance = 1 / r_run + g_if * s * tau / (1 + s * tau) + s * capacitance
    found_g, found_c = model.output_network(r_run, 1 / admittance)
    assert found_g == pytest.approx(g_if, rel=1e-6)
    assert found_c == pytest.approx(capacitance, rel=1e-6)


def test_output_network_rejects_an_inductive_output():
    with pytest.raises(MeasureError):
        model.output_network(2240.0, 1 / (1 / 2240.0 - 1e-4j))


# LO function of the model
@pytest.mark.parametrize("eta", [0.55, 0.85, 0.917, 0.99])
def test_commutation_shape_gives_eta(eta):
    soft, overlap = model.commutation_shape(eta)
    assert model.model_efficiency(model.HELD_LO, soft, overlap) == pytest.approx(eta, abs=1e-6)
    assert overlap > 0


def test_commutation_shape_stops_at_its_sharpest():
    for eta in (0.995, 1.001):
        assert model.commutation_shape(eta) == (model.HELD_LO / 8, 0.0)
    assert model.model_efficiency(model.HELD_LO, model.HELD_LO / 8, 0.0) == pytest.approx(0.9935, abs=1e-4)


def test_commutation_shape_rejects_impossible_eta():
    for eta in (0.0, 1.06, -0.5, math.nan):
        with pytest.raises(MeasureError):
            model.commutation_shape(eta)


def test_square_and_sine_fundamentals():
    assert model.fundamental(np.sign, 0.5) == pytest.approx(4 / math.pi, rel=1e-4)
    assert model.fundamental(lambda x: x / 0.5, 0.5) == pytest.approx(1.0, rel=1e-6)


def test_overlap_conductance():
    assert model.overlap_conductance(3.6e3, 3.6e3) == 0.0
    conductance = model.overlap_conductance(3.6e3, 1.8e3)
    theta = (np.arange(4096) + 0.5) * 2 * math.pi / 4096
    mean = conductance * np.mean(np.exp(-(0.5 * np.sin(theta) / model.LO_WINDOW) ** 2))
    assert 1 / (1 / 3.6e3 + 2 * mean) == pytest.approx(1.8e3, rel=1e-6)
    assert model.overlap_window(model.HELD_LO) < 1e-9


# start-up and bypass step
def test_rise_time_constant_and_step():
    path = model_synth.startup_case("startup.txt", 30e-9, 20e-9, 0.1e-3, 4.5e-3, 40e-6, 300e-9)
    table = read_table(path, 4)
    assert model.rise_time_constant(table[:, 0], table[:, 1], 20e-9, model.SETTLED) == pytest.approx(30e-9, rel=0.02)
    assert model.bypass_step(table[:, 0], table[:, 3]) == pytest.approx(40e-6, rel=0.02)
    falling = read_table(model_synth.startup_case("startup_neg.txt", 60e-9, 20e-9, 0.1e-3, 4.5e-3, -40e-6, 300e-9), 4)
    assert model.bypass_step(falling[:, 0], falling[:, 3]) == pytest.approx(-40e-6, rel=0.02)


def test_rise_time_constant_rejects_a_fall_and_a_short_run():
    table = read_table(model_synth.startup_case("startup_fall.txt", 60e-9, 20e-9, 4.5e-3, 0.1e-3, 0.0, 300e-9), 4)
    with pytest.raises(MeasureError):
        model.rise_time_constant(table[:, 0], table[:, 1], 20e-9, model.SETTLED)
    short = read_table(model_synth.startup_case("startup_short.txt", 60e-9, 20e-9, 0.1e-3, 4.5e-3, 0.0, 300e-9,
                                                stop=150e-9), 4)
    with pytest.raises(MeasureError):
        model.rise_time_constant(short[:, 0], short[:, 1], 20e-9, model.SETTLED)


# figures of the benches
def test_conversion_gain_of_a_mixer_record():
    path = synth.mixer_case("model_tone.txt", gate_mv=2.0, if_mv=25.0, offset_mv=40.0, stop=400e-9)
    assert model.conversion_gain_db(path) == pytest.approx(20 * math.log10(12.5), abs=0.01)


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        model.conversion_gain_db(synth.garbled_case("model_garbled.txt"))
    with pytest.raises(MeasureError):
        model.corner_khz(Path("tests/cases/generated/no_such_file.txt"))


# ngspice output
def test_printed_scalars():
    log = "filter_current = -3.03e-09\nv(rfp) = 3.8e-01\ntwice = 1\ntwice = 2\nbad = nan(ind)\n"
    assert model.printed(log, "filter_current") == pytest.approx(-3.03e-9)
    assert model.printed(log, "v(rfp)") == pytest.approx(0.38)
    for name in ("missing", "twice", "bad"):
        with pytest.raises(MeasureError):
            model.printed(log, name)


def test_header_parameter(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 85\n.param vdd=1.08\n.param vcm=0.6\n")
    assert model.header_parameter(header, "vdd") == 1.08
    with pytest.raises(MeasureError):
        model.header_parameter(header, "iref")


# model instance
def test_instance_line():
    text = model.instance_line("xdut", list(model.PORTS), {"gm1": 15e-3, "r_run": 2.3e3, "t_loop": 38.8,
                                                          "g_sense": 10.3e-3, "i_offset": -2e-5, "baseband": 1})
    card, instance = text.splitlines()
    assert card.startswith(".model xdut_model mulnullmixer ")
    assert "gm1=0.015" in card and "g_sense=0.0103" in card and "i_offset=-2e-05" in card
    assert " baseband=1 " in card
    assert "r_run" not in card and "t_loop" not in card
    assert instance == "Nxdut " + " ".join(model.PORTS) + " xdut_model"
    with pytest.raises(MeasureError):
        model.instance_line("xdut", list(model.PORTS)[:-1], {})
    with pytest.raises(MeasureError):
        model.instance_line("xdut", list(model.PORTS), {"gm1": math.nan})


def test_model_deck_needs_one_macro(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\nvsup vdd 0 1.2\n.end\n")
    with pytest.raises(MeasureError):
        model.model_deck(deck, header, {})
    deck.write_text("bench title\nxdut " + " ".join(model.PORTS) + " mulnullmixer\nsave v(xdut.fp)\n.end\n")
    text = model.model_deck(deck, header, {"gm1": 15e-3})
    assert "Nxdut" in text and "xdut.fp" not in text and f".include {header}" in text


def test_extraction_needs_the_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        model.extract(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(MeasureError):
        model.extract(tmp_path)


# overlap lag from gains at several IFs
def network_gains(corner, r_run=2.3e3, g_if=0.2e-3, capacitance=1.4e-12, frequencies=(300e3, 3e6, 10e6)):
    """Gains in dB of a known output network, and its impedance at the model's IF."""
    gains = {f: -20 * math.log10(abs(model.running_admittance(f, r_run, g_if, capacitance, corner)))
             for f in frequencies}
    impedance = 1 / model.running_admittance(model.INTERMEDIATE, r_run, g_if, capacitance, corner)
    return r_run, impedance, gains


@pytest.mark.parametrize("corner", [400e3, 2.5e6])
def test_lag_corner_known(corner):
    r_run, impedance, gains = network_gains(corner)
    found, errors = model.lag_corner(r_run, impedance, gains)
    assert found == pytest.approx(corner, rel=0.03)
    assert all(abs(error) < 0.01 for error in errors.values())


def test_lag_corner_needs_the_model_if():
    r_run, impedance, gains = network_gains(1e6, frequencies=(300e3, 3e6))
    with pytest.raises(MeasureError):
        model.lag_corner(r_run, impedance, gains)


def test_if_gain_known():
    t = synth.times(30e-9 + 1 / 300e3, 30e-12, seed=4)
    gates = 1e-3 * np.sin(2 * math.pi * (model.LO_FREQUENCY + 300e3) * t + 0.4)
    output = 0.4e-3 + 17e-3 * np.sin(2 * math.pi * 300e3 * t - 0.8) + 2e-3 * np.sin(2 * math.pi * model.LO_FREQUENCY * t)
    assert model.if_gain_db(t, gates, output, 300e3) == pytest.approx(20 * math.log10(17), abs=0.02)
    assert model.if_gain_db(t, output, gates, 300e3) < -20


def test_if_gain_of_a_short_record_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        model.if_gain_db(t, np.sin(t), np.sin(t), 300e3)


def test_if_deck_sets_frequency_and_length(tmp_path):
    template = tmp_path / "if.sp"
    template.write_text("title\n.param if_frequency=3meg\n.control\ntran 10p 363.33n 0 30p\n.endc\n")
    text = model.if_deck(template, 300e3)
    assert ".param if_frequency=300000\n" in text
    assert "tran 10p 3363.33n 0 30p" in text


# modes
def test_mode_parameters_average_the_lo():
    soft, overlap = model.commutation_shape(0.81)
    parameters = {"gm1": 15e-3, "lo_held": model.HELD_LO, "lo_soft": soft, "lo_overlap": overlap}
    baseband = model.mode_parameters(parameters, True)
    running = model.mode_parameters(parameters, False)
    assert baseband["baseband"] == model.BASEBAND and running["baseband"] == model.LO_RUNNING
    assert baseband["eta"] == pytest.approx(0.81, abs=1e-4)
    theta = np.linspace(0, 2 * math.pi, 100001)
    share = np.mean(np.exp(-(model.HELD_LO * np.sin(theta) / model.LO_WINDOW) ** 2))
    assert baseband["lo_share"] == pytest.approx(share, rel=1e-3)
    assert parameters == {"gm1": 15e-3, "lo_held": model.HELD_LO, "lo_soft": soft, "lo_overlap": overlap}


def test_mode_parameters_keep_the_model_lo_without_the_quad_deck():
    found = model.mode_parameters({"gm1": 15e-3}, True)
    assert found["eta"] == pytest.approx(model.model_efficiency(model.HELD_LO, model.MODEL_LO_SOFT, 0.0))


# gate line
@pytest.mark.parametrize("pole", [3.9e6, 1.2e6])
def test_gate_pole_known(pole):
    f = np.logspace(0, 8, 161)
    impedance = 2.2e3 / (1 + 1j * f / 50e6)
    sense = -30 * impedance / 2.2e3 / (1 + 1j * f / pole)
    assert model.gate_pole(f, sense, impedance) == pytest.approx(pole, rel=0.01)


# modes deck and figures
@pytest.mark.parametrize("baseband, tone, phase", [(True, "1000000", "90"), (False, "2441000000", "0")])
def test_modes_deck_sets_the_tone(tmp_path, baseband, tone, phase):
    template = tmp_path / "modes.sp"
    template.write_text("title\n.param tone_frequency=1meg\n.param tone_phase=90\n.control\ntran 10p 2u 0 20p\n.endc\n")
    text = model.modes_deck(template, 1e6, baseband, tmp_path).read_text()
    assert f".param tone_frequency={tone}\n" in text and f".param tone_phase={phase}\n" in text
    assert ("tran 2500p 2000n 0 2500p" if baseband else "tran 2p 2000n 0 2p") in text


def test_modes_deck_needs_its_lines(tmp_path):
    template = tmp_path / "modes.sp"
    template.write_text("title\n.param tone_frequency=1meg\n.control\ntran 10p 2u 0 20p\n.endc\n")
    with pytest.raises(MeasureError):
        model.modes_deck(template, 1e6, True, tmp_path)


def test_baseband_gain_of_the_envelope():
    t = synth.times(2e-6, 1e-9, seed=8)
    gates = 1e-3 * np.cos(2 * math.pi * 1e6 * t)
    output = 8e-3 * np.cos(2 * math.pi * 1e6 * t - 0.3) + 0.2e-3
    assert model.if_gain_db(t, gates, output, 1e6, lo=0.0) == pytest.approx(20 * math.log10(8), abs=0.01)


@pytest.mark.parametrize("corner", [11e3, 21e3])
def test_baseband_figures_known(tmp_path, corner):
    f = np.logspace(2, 8, 121)
    s = 1j * f / corner
    response = 8.0 * s / (1 + s) / (1 + 1j * f / 60e6)
    path = tmp_path / "gain_if.txt"
    np.savetxt(path, np.column_stack([f, response.real, response.imag]))
    found = model.baseband_figures(path)
    assert found["running_corner_khz"] == pytest.approx(corner / 1e3, rel=0.02)
    assert found["baseband_gain_1000khz_db"] == pytest.approx(20 * math.log10(8), abs=0.02)
    assert found["baseband_gain_100khz_db"] < found["baseband_gain_1000khz_db"]


# datasheet curve of the baseband mode
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402


def gain_run(folder, corner, corner_hz, band=18.0, printed=True):
    run = folder / corner
    run.mkdir(parents=True)
    f = np.logspace(2, 8, 121)
    s = 1j * f / corner_hz
    response = 10 ** (band / 20) * s / (1 + s)
    np.savetxt(run / "gain_if.txt", np.column_stack([f, response.real, response.imag]))
    (run / "command.log").write_text(f"running_corner_khz = {corner_hz / 1e3:.5g}\n" if printed else "gain_db = 25\n")


def test_gain_curve_of_every_corner(tmp_path):
    gain_run(tmp_path, "typ", 11e3)
    gain_run(tmp_path, "slow_cold", 8e3, band=20.0)
    datasheet.plot_gain_if(tmp_path, ["typ", "slow_cold"], tmp_path / "gain.png")
    assert (tmp_path / "gain.png").stat().st_size > 0


@pytest.mark.parametrize("missing", ["curve", "corner", "typ"])
def test_gain_curve_with_a_missing_input_fails(tmp_path, missing):
    gain_run(tmp_path, "slow_cold", 8e3)
    if missing != "typ":
        gain_run(tmp_path, "typ", 11e3, printed=missing != "corner")
    if missing == "curve":
        (tmp_path / "typ" / "gain_if.txt").unlink()
    with pytest.raises((datasheet.DatasheetError, MeasureError)):
        datasheet.plot_gain_if(tmp_path, ["slow_cold", "typ"], tmp_path / "gain.png")


def test_fine_steps_of_the_model_run():
    text = model.fine_steps("title\n.control\ntran 10p 130n 0 30p\n.endc\n")
    assert "tran 2p 130n 0 2p\n" in text
    with pytest.raises(MeasureError):
        model.fine_steps("title\n.control\nac dec 20 1 100meg\n.endc\n")
