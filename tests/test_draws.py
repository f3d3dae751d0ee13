import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import synth  # noqa: E402

from mixmeas import MeasureError, draws, read_table  # noqa: E402

NOMINAL = """* slow_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1
.temp -40
"""


# mismatch header
def test_header_switches_each_family_and_sets_the_seed():
    text = draws.mismatch_header(NOMINAL, 17)
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/models/cornerRES.lib res_wcs_mismatch" in text
    assert ".lib /kit/models/cornerCAP.lib cap_wcs_mismatch" in text
    assert ".lib /kit/models/cornerHBT.lib hbt_wcs_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=17" in text and "seed=1\n" not in text
    assert ".temp -40" in text


def test_header_switches_a_section_once():
    assert "mos_ss_mismatch_mismatch" not in draws.mismatch_header(draws.mismatch_header(NOMINAL, 3), 4)


def test_header_without_a_seed_gets_one():
    text = draws.mismatch_header(NOMINAL.replace(".option seed=1\n", ""), 5)
    assert text.rstrip().endswith(".option seed=5")


def test_header_without_device_libraries_fails():
    with pytest.raises(MeasureError, match="no MOS"):
        draws.mismatch_header("* empty\n.temp 27\n", 1)


# worst draw
@pytest.mark.parametrize("order", [1, -1])
def test_worst_draw_in_both_orders(order):
    offsets = {1: (0.021, -0.090), 2: (-0.069, -0.011), 3: (0.076, -0.0912)}
    offsets = dict(list(offsets.items())[::order])
    assert draws.worst_draw(offsets) == (3, pytest.approx(0.0912))


def test_worst_draw_counts_either_phase_and_sign():
    assert draws.worst_draw({4: (0.05, 0.0), 5: (0.0, -0.06)}) == (5, pytest.approx(0.06))


def test_worst_draw_of_nothing_fails():
    with pytest.raises(MeasureError):
        draws.worst_draw({})


def test_offsets_need_the_corner():
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        draws.open_loop_offsets("/nonexistent", "benches/open_offset.sp")


# LO phases of the sweep
def test_phases_held_at_both_ends_pass():
    draws.check_phases("lo_first = 5.000000e-01\nlo_last = -5.00000e-01\n")


@pytest.mark.parametrize("log, name", [
    ("lo_first = 5.000000e-01\nlo_last = 5.000000e-01\n", "lo_last"),
    ("lo_first = 2.500000e-01\nlo_last = -5.00000e-01\n", "lo_first"),
])
def test_phases_not_held_fail(log, name):
    with pytest.raises(MeasureError, match=name):
        draws.check_phases(log)


def test_phases_not_printed_fail():
    with pytest.raises(MeasureError, match="lo_last"):
        draws.check_phases("lo_first = 5.000000e-01\n")


# running draws
def running_record(name, offset, stop=50e-9):
    """Output settling to offset with LO ripple, as the running draw deck writes it."""
    t = synth.times(stop, 20e-12, seed=9)
    output = offset + 2e-3 * np.exp(-t / 4e-9) + 3e-3 * np.sin(2 * math.pi * synth.LO * t + 0.2)
    return synth.write(name, [t, output])


@pytest.mark.parametrize("offset", [1.6e-3, -2.2e-3])
def test_running_offset_known(offset):
    found = draws.running_offset(read_table(running_record(f"running_{offset}.txt", offset), 2))
    assert found == pytest.approx(offset, abs=5e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_running_draw_in_both_orders(order):
    offsets = {seed: (draws.running_offset(read_table(running_record(f"running_seed_{seed}.txt", value), 2)),)
               for seed, value in ((7, 1.3e-3), (23, -2.9e-3), (11, 2.4e-3))}
    offsets = dict(list(offsets.items())[::order])
    assert draws.worst_draw(offsets) == (23, pytest.approx(2.9e-3, abs=5e-6))


def test_running_record_shorter_than_its_window_fails():
    with pytest.raises(MeasureError):
        draws.running_offset(read_table(running_record("running_short.txt", 1e-3, stop=5e-9), 2))


def test_running_offsets_need_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        draws.running_offsets("/nonexistent", "benches/wake_transistors_draws.sp")


# one process for every draw
DECK = """open_offset test
.include header.spice
vlop los_p 0 dc 1.05
.control
dc vlop 1.05 0.55 -0.125
print open_phase1
.endc
.end
"""


def test_seed_loop_runs_the_control_block_per_seed():
    text = draws.seed_loop(DECK, [1, 2, 30])
    lines = [line.strip() for line in text.splitlines()]
    assert lines.index("foreach seed 1 2 30") == lines.index(".control") + 1
    assert lines.index("setseed $seed") < lines.index("mc_source") < lines.index("echo draw $seed") \
        < lines.index("dc vlop 1.05 0.55 -0.125") < lines.index("end") < lines.index(".endc")
    assert text.count(".control") == 1


def test_seed_loop_needs_one_control_block():
    with pytest.raises(MeasureError):
        draws.seed_loop(DECK.replace(".control\n", ""), [1])


def test_unseeded_header_has_no_seed():
    text = draws.unseeded_header(NOMINAL, 4)
    assert "seed" not in text and "mos_ss_mismatch" in text


def section(seed, first, last=None):
    return (f"draw {seed}\nlo_first = 5.000000e-01\nlo_last = -5.000000e-01\n"
            f"open_phase1 = {first}\nopen_phase2 = {last if last is not None else -first}\n")


def test_draw_sections_split_by_seed():
    log = "ngspice banner\n" + section(1, 0.01) + section(2, -0.12, 0.03) + section(3, 0.05)
    found = draws.draw_sections(log, [1, 2, 3])
    assert draws.check_phases(found[2]) is None
    assert [float(line.split("=")[1]) for line in found[2].splitlines() if "open_phase" in line] == [-0.12, 0.03]


@pytest.mark.parametrize("log", [section(1, 0.01) + section(3, 0.02),
                                 section(1, 0.01) + section(2, 0.02) + section(2, 0.03),
                                 "no draws at all\n"])
def test_draw_sections_with_a_missing_or_repeated_seed_fail(log):
    with pytest.raises(MeasureError):
        draws.draw_sections(log, [1, 2, 3])


# nominal operating point as the draws' start
def test_nodesets_from_print_all():
    log = "Circuit: open_offset\ncm = 5.963384e-01\nelon#branch = 2.87e-12\nxdut.xopen.net3 = 1.1e+00\nnote = text\n"
    assert draws.nodesets(log) == [".nodeset v(cm)=0.5963384", ".nodeset v(xdut.xopen.net3)=1.1"]


def test_nodesets_of_an_empty_log_fail():
    with pytest.raises(MeasureError):
        draws.nodesets("Circuit: open_offset\nelon#branch = 2.87e-12\n")


def test_nodesets_go_ahead_of_the_control_block():
    text = draws.with_nodesets(DECK, [".nodeset v(cm)=0.6"])
    assert text.index(".nodeset v(cm)=0.6") < text.index(".control")
    assert draws.control_block(DECK, ["op", "print all"]).count("print all") == 1
    with pytest.raises(MeasureError):
        draws.control_block(DECK.replace(".endc\n", ""), ["op"])
