import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import noise_synth  # noqa: E402
import synth  # noqa: E402

from mixmeas import noise  # noqa: E402
from mixmeas.__main__ import main  # noqa: E402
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


# the bench
def bench_args(stem, deck="noise_schematic.sp"):
    return ["noise", "--noise", f"{stem}_noise.txt", "--gain", f"{stem}_gain.txt", "--source", f"{stem}_source.txt",
            "--parts", f"{stem}_parts.raw", "--deck", deck]


def test_bench_prints_the_five_largest(capsys, monkeypatch):
    source = math.sqrt(4 * 1.380649e-23 * 290.0 * 100.0 * 0.25)
    synth.noise_case("nfparts", 3 * source, 0.2, to_output=10.0, to_gates=0.5)
    noise_synth.decks()
    noise_synth.raw_case("nfparts_parts.raw", noise_synth.EXTRACTED)
    monkeypatch.setenv("SIGNOFF_DIR", str(synth.FOLDER))
    assert main(bench_args("nfparts", "noise_extracted.sp")) == 0
    out = capsys.readouterr().out
    ranks = [line for line in out.splitlines() if line.startswith("noise: ") and ". " in line[7:10]]
    assert len(ranks) == 5
    assert ranks[0].startswith("noise: 1. sense path") and ranks[4].startswith("noise: 5. load resistors")
    own = sum(power for key, power in noise_synth.GROUP_POWERS.items() if key != "source")
    assert f"share_sense_pct = {100 * 40e-16 / own:.4g}" in out
    assert f"{math.sqrt(40e-16) / 10.0 * 1e9:.3g} nV/rtHz at the gates" in ranks[0]
    assert "nf_dsb_db = 10.91" in out


def test_bench_without_parts_fails(capsys, monkeypatch):
    synth.noise_case("nfnoparts", 1e-9, 0.1, to_output=10.0, to_gates=0.5)
    noise_synth.decks()
    monkeypatch.setenv("SIGNOFF_DIR", str(synth.FOLDER))
    assert main(bench_args("nfnoparts")) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_bench_without_deck_fails(capsys, monkeypatch):
    synth.noise_case("nfnodeck", 1e-9, 0.1, to_output=10.0, to_gates=0.5)
    noise_synth.raw_case("nfnodeck_parts.raw", noise_synth.SCHEMATIC)
    monkeypatch.setenv("SIGNOFF_DIR", str(synth.FOLDER))
    assert main(bench_args("nfnodeck", "absent.sp")) == 1
    assert "no such deck" in capsys.readouterr().err
