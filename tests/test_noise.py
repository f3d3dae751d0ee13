import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import noise_synth  # noqa: E402
import synth  # noqa: E402

from mixmeas import model, noise  # noqa: E402
from mixmeas.__main__ import CURVE, CURVE_COLUMNS, noise_estimate  # noqa: E402
from mixmeas.measure import MeasureError  # noqa: E402

SOURCES = ("rrfp", "rrfn")


def groups_of(deck, raw):
    subcircuits, top = noise.read_deck(synth.FOLDER / deck)
    names, values = noise.read_raw(raw)
    total, parts = noise.totals(names, noise.powers_at(names, values, 10e6))
    return noise.contributions(noise.expand(subcircuits, top), parts, total, SOURCES)


# grouping by nets, schematic and extracted alike
@pytest.mark.parametrize("deck,elements", [("noise_schematic.sp", noise_synth.SCHEMATIC),
                                           ("noise_extracted.sp", noise_synth.EXTRACTED)])
def test_groups_follow_the_nets(deck, elements):
    print(f"grouping {deck}")
    noise_synth.decks()
    raw = noise_synth.raw_case(f"{Path(deck).stem}.raw", elements)
    groups, error = groups_of(deck, raw)
    assert abs(error) < 1e-9
    for key, power in noise_synth.GROUP_POWERS.items():
        assert groups[key] == pytest.approx(power, rel=1e-9, abs=1e-30), key


def test_extracted_names_give_the_schematic_groups():
    noise_synth.decks()
    schematic, _ = groups_of("noise_schematic.sp", noise_synth.raw_case("same_s.raw", noise_synth.SCHEMATIC))
    extracted, _ = groups_of("noise_extracted.sp", noise_synth.raw_case("same_e.raw", noise_synth.EXTRACTED))
    assert schematic == pytest.approx(extracted, rel=1e-9)


def test_ranked_takes_the_largest_five_of_the_circuit():
    noise_synth.decks()
    groups, _ = groups_of("noise_schematic.sp", noise_synth.raw_case("ranked.raw", noise_synth.SCHEMATIC))
    found = noise.ranked(groups)
    assert [key for key, _, _ in found] == ["sense", "gm", "inject", "loads", "rl"]
    own = sum(power for key, power in noise_synth.GROUP_POWERS.items() if key != "source")
    assert found[0][2] == pytest.approx(40e-16 / own, rel=1e-9)


@pytest.mark.parametrize("inject,loads", [(12e-16, 10e-16), (10e-16, 12e-16)])
def test_ranked_in_both_orders(inject, loads):
    noise_synth.decks()
    powers = dict(noise_synth.GROUP_POWERS, inject=inject, loads=loads)
    groups, _ = groups_of("noise_extracted.sp", noise_synth.raw_case("order.raw", noise_synth.EXTRACTED, powers))
    order = [key for key, _, _ in noise.ranked(groups)]
    larger, smaller = ("inject", "loads") if inject > loads else ("loads", "inject")
    assert order.index(larger) == 2 and order.index(smaller) == 3


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_groups_off_the_total_fail(scale):
    noise_synth.decks()
    raw = noise_synth.raw_case("scaled.raw", noise_synth.SCHEMATIC, total_scale=scale)
    with pytest.raises(MeasureError, match="add up"):
        groups_of("noise_schematic.sp", raw)


def test_tolerance_is_tight():
    noise_synth.decks()
    raw = noise_synth.raw_case("close.raw", noise_synth.SCHEMATIC, total_scale=1 + 0.5 * noise.TOLERANCE)
    _, error = groups_of("noise_schematic.sp", raw)
    assert error == pytest.approx(-0.5 * noise.TOLERANCE / (1 + 0.5 * noise.TOLERANCE), rel=1e-6)


def test_generator_of_no_element_fails():
    noise_synth.decks()
    raw = noise_synth.raw_case("stray.raw", noise_synth.SCHEMATIC, extra=[("n.xdut.xcore.x99.nsg13_lv_nmos", 1e-16)])
    with pytest.raises(MeasureError, match="no element"):
        groups_of("noise_schematic.sp", raw)


def test_owner_takes_the_longest_path():
    paths = {"xdut.xcore.x1", "xdut.xcore.x12", "rrfp", "xdut.xcore.rfloat0"}
    assert noise.owner("n.xdut.xcore.x12.nsg13_lv_nmos_flicker", paths) == "xdut.xcore.x12"
    assert noise.owner("n.xdut.xcore.x1.nr1_body thermal noise", paths) == "xdut.xcore.x1"
    assert noise.owner("rrfp_thermal", paths) == "rrfp"
    assert noise.owner("r.xdut.xcore.rfloat0_1overf", paths) == "xdut.xcore.rfloat0"
    assert noise.owner("n.xdut.xcore.x2.nsg13_lv_nmos", paths) is None


def test_unknown_subcircuit_fails():
    deck = synth.FOLDER / "noise_unknown.sp"
    synth.FOLDER.mkdir(exist_ok=True)
    deck.write_text("noise case with a missing block\nxdut a b nothing\n.end\n")
    with pytest.raises(MeasureError, match="no netlist defines"):
        noise.expand(*noise.read_deck(deck))


def test_missing_include_fails():
    deck = synth.FOLDER / "noise_include.sp"
    synth.FOLDER.mkdir(exist_ok=True)
    deck.write_text("noise case with a missing include\n.include not_there.spice\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError, match="not found"):
        noise.read_deck(deck)


# raw file
def test_raw_missing_fails():
    with pytest.raises(MeasureError, match="no such raw file"):
        noise.read_raw(synth.FOLDER / "absent.raw")


@pytest.mark.parametrize("damage,message", [
    (lambda text: text.rsplit("\n", 3)[0] + "\n", "values where"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "real plot"),
    (lambda text: text.replace("Values:", "Binary:"), "no ASCII values"),
    (lambda text: text.replace("\t1\tinoise_spectrum", "\t7\tinoise_spectrum"), "garbled"),
    (lambda text: text.replace("No. Points: 3", "No. Points: three"), "point count"),
])
def test_raw_garbled_fails(damage, message):
    path = noise_synth.raw_case("garbled.raw", noise_synth.SCHEMATIC)
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        noise.read_raw(path)


def test_raw_frequency_outside_the_sweep_fails():
    names, values = noise.read_raw(noise_synth.raw_case("narrow.raw", noise_synth.SCHEMATIC))
    with pytest.raises(MeasureError, match="not inside"):
        noise.powers_at(names, values, 20e6)


def test_powers_interpolate_between_points():
    names, values = noise.read_raw(noise_synth.raw_case("between.raw", noise_synth.SCHEMATIC,
                                                        frequencies=(8e6, 12e6), scales=(1.0, 3.0)))
    powers = noise.powers_at(names, values, 10e6)
    assert powers[names.index("onoise_rrfp")] == pytest.approx(2 * 0.4e-16, rel=1e-9)
    assert noise.powers_at(names, values, 8e6)[names.index("onoise_rrfp")] == pytest.approx(0.4e-16, rel=1e-9)


# running estimate
BOLTZMANN = 1.380649e-23
SOURCE = 4 * BOLTZMANN * 290.0 * 100.0 * 0.5 ** 2


def expected_db(pre, post, eta, crossing=0.0):
    return 10 * math.log10(math.pi ** 2 / 8 * (1 + (pre + (post + crossing) / eta ** 2) / SOURCE))


def figures(out):
    found = {}
    for line in out.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    return found


def estimate(capsys, folder, eta, gm_id=12.0):
    print(f"estimate in {folder.name} with eta {eta}")
    capsys.readouterr()
    noise_estimate(folder, "noise.sp", eta, gm_id)
    return figures(capsys.readouterr().out)


def test_known_eta_moves_only_the_post_quad_share(capsys):
    # Gm group of 4e-16 at the outputs has a white half, the sense path 6e-16 is all post-quad.
    folder = noise_synth.bench_case("eta", {"gm": 4e-16, "sense": 6e-16, "source": 1e-16}, {})
    pre, post = 2e-16 / 10.0 ** 2, 6e-16 / 10.0 ** 2
    for eta in (0.8, 0.5):
        found = estimate(capsys, folder, eta)
        assert found["nf_dsb_db"] == pytest.approx(expected_db(pre, post, eta), abs=0.006)
        assert found["nf_100khz_db"] == pytest.approx(found["nf_dsb_db"], abs=0.006)
        assert found["share_10mhz_sense_pct"] == pytest.approx(100 * (post / eta ** 2) / (pre + post / eta ** 2),
                                                               rel=2e-3)


def test_known_eta_divides_exactly_the_post_quad_terms():
    held = dict(noise_synth.NOTHING, gm=4e-16, sense=6e-16, loads=1e-16)
    crossing = dict(noise_synth.NOTHING, quad=3e-16)
    flicker = dict(noise_synth.NOTHING, quad=2e-16)
    white = {"gm": 1e-18}
    terms = {eta: noise.running_terms(held, 10.0, crossing, flicker, 0.02, eta, 0.3, white) for eta in (0.5, 0.8)}
    assert terms[0.5]["gm"] == terms[0.8]["gm"] == 1e-18
    for key in ("sense", "loads", "crossing"):
        assert terms[0.5][key] / terms[0.8][key] == pytest.approx((0.8 / 0.5) ** 2, rel=1e-12)
    assert terms[0.8]["sense"] == pytest.approx(6e-16 / 100.0 / 0.64, rel=1e-12)
    assert terms[0.8]["crossing"] == pytest.approx((0.3 * 1e-16 + 0.09 * 2e-16) / 0.02 ** 2 / 0.64, rel=1e-12)


@pytest.mark.parametrize("gm,loads", [(12e-16, 2e-16), (2e-16, 12e-16)])
def test_pre_and_post_quad_shares_in_both_orders(capsys, gm, loads):
    folder = noise_synth.bench_case(f"order_{gm:g}", {"gm": gm, "loads": loads}, {})
    eta = 0.8
    pre, post = gm / 2 / 100.0, loads / 100.0
    found = estimate(capsys, folder, eta)
    assert found["nf_band_db"] == pytest.approx(expected_db(pre, post, eta), abs=0.006)
    first, second = ("gm", "loads") if pre > post / eta ** 2 else ("loads", "gm")
    assert found[f"share_1mhz_{first}_pct"] > 50 > found[f"share_1mhz_{second}_pct"]
    assert found["share_1mhz_gm_pct"] == pytest.approx(100 * pre / (pre + post / eta ** 2), rel=2e-3)


def test_pre_quad_flicker_is_left_out_and_post_quad_flicker_kept(capsys):
    # Both groups are MOS with two thirds flicker: only the Gm pair loses it.
    folder = noise_synth.bench_case("flicker", {"gm": 3e-16, "inject": 3e-16}, {})
    found = estimate(capsys, folder, 0.8)
    pre = (3e-16 / 4 + 3 * 3e-16 / 4 / 3) / 100.0
    assert found["nf_dsb_db"] == pytest.approx(expected_db(pre, 3e-16 / 100.0, 0.8), abs=0.006)


def test_crossing_counts_white_by_share_and_flicker_by_its_square(capsys):
    folder = noise_synth.bench_case("crossing", {"gm": 4e-16}, {"quad": 3e-16, "sense": 9e-16})
    eta, gm_id = 0.8, 12.0
    share, _ = noise.crossing_share(eta, gm_id)
    crossing = (share * 1e-16 + share ** 2 * 2e-16) / 0.02 ** 2
    found = estimate(capsys, folder, eta, gm_id)
    assert found["crossing_share"] == pytest.approx(share, rel=1e-3)
    assert found["nf_dsb_db"] == pytest.approx(expected_db(2e-16 / 100.0, 0.0, eta, crossing), abs=0.006)


def test_source_at_290_kelvin_whatever_the_corner(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    folder = noise_synth.bench_case("kelvin", {"sense": 3 * SOURCE * 100.0}, {})
    found = estimate(capsys, folder, 0.5)
    assert found["nf_dsb_db"] == pytest.approx(10 * math.log10(math.pi ** 2 / 8 * (1 + 12)), abs=0.006)


def test_curve_is_written(capsys):
    folder = noise_synth.bench_case("curve", {"gm": 4e-16, "sense": 6e-16}, {})
    found = estimate(capsys, folder, 0.8)
    curve = np.loadtxt(folder / CURVE)
    assert curve.shape == (len(noise_synth.SWEEP), CURVE_COLUMNS)
    assert curve[0, 0] == pytest.approx(100e3) and curve[-1, 0] > 20e6
    assert np.allclose(curve[:, 1], found["nf_dsb_db"], atol=0.006)


@pytest.mark.parametrize("name", ["parts.raw", "parts_cross.raw", "gain_cross.txt"])
def test_missing_run_file_fails(name):
    folder = noise_synth.bench_case(f"missing_{name}", {"gm": 4e-16}, {})
    (folder / name).unlink()
    with pytest.raises(MeasureError, match="no such"):
        noise_estimate(folder, "noise.sp", 0.8, 12.0)


def test_garbled_crossing_summary_fails():
    folder = noise_synth.bench_case("garbled", {"gm": 4e-16}, {})
    path = folder / "parts_cross.raw"
    path.write_text(path.read_text().replace("Flags: real", "Flags: complex"))
    with pytest.raises(MeasureError, match="real plot"):
        noise_estimate(folder, "noise.sp", 0.8, 12.0)


def test_sweep_short_of_the_band_fails():
    folder = noise_synth.bench_case("short", {"gm": 4e-16}, {}, frequencies=noise_synth.SWEEP[:11])
    with pytest.raises(MeasureError, match="does not span"):
        noise_estimate(folder, "noise.sp", 0.8, 12.0)


@pytest.mark.parametrize("eta", [0.0, 1.0, 1.02])
def test_eta_outside_its_range_fails(eta):
    with pytest.raises(MeasureError, match="outside 0 to 1"):
        noise.crossing_share(eta, 12.0)


# crossing share
@pytest.mark.parametrize("gm_id", [8.0, 16.0])
def test_crossing_share_of_a_sharp_edge(gm_id):
    # For a drive much larger than the edge, the mean of sech^2 over a sine is 2 soft / (pi A).
    share, amplitude = noise.crossing_share(0.999, gm_id)
    soft = 2 / gm_id
    assert amplitude > 20 * soft
    assert share == pytest.approx(2 * soft / (math.pi * amplitude), rel=0.01)
    efficiency = model.fundamental(np.tanh, amplitude / soft) / (4 / math.pi)
    assert efficiency == pytest.approx(0.999, abs=1e-6)


def test_lower_eta_spends_longer_at_the_crossing():
    assert noise.crossing_share(0.6, 12.0)[0] > 2 * noise.crossing_share(0.95, 12.0)[0]


# worst over the band
@pytest.mark.parametrize("figures", [(11.0, 15.0, 13.0), (15.0, 11.0, 13.0)])
def test_band_worst_in_both_orders(figures):
    frequencies = [0.5e6, 1e6, 3e6, 10e6, 20e6]
    values = [30.0, *figures, 9.0]
    assert noise.band_worst(frequencies, values, 1e6, 10e6) == 15.0


def test_band_worst_reads_the_ends_between_points():
    # 30 dB at 0.1 MHz falls to 10 dB at 10 MHz, linearly in log frequency: 20 dB at 1 MHz.
    assert noise.band_worst([0.1e6, 10e6, 20e6], [30.0, 10.0, 5.0], 1e6, 10e6) == pytest.approx(20.0)


def test_band_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="not inside"):
        noise.band_worst([1e6, 5e6], [1.0, 2.0], 1e6, 10e6)
