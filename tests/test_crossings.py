import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402

OUTPUT = """signoff 1.6c: crossings (models, ihp-sg13g2)
hpf slow_bcs_low: band_gain_db=23.41, corner_khz=21.7
row highpass, met on the schematic: 21.7 kHz (at most 50) at slow_bcs_low
note: bypass: the operating point converged only through a transient
Not a sign-off. Schematic of bias, lo_buffer, offset_filter; runs in build/crossings/runs
"""


# output parsing
def test_parse_figures_rows_and_notes():
    figures, rows, notes, problems = crossings.parse(OUTPUT)
    assert figures == {"band_gain_db": 23.41, "corner_khz": 21.7}
    assert rows == {"highpass": "met on the schematic"}
    assert notes == ["note: bypass: the operating point converged only through a transient"]
    assert problems == []


def test_parse_failed_run_is_a_problem():
    text = "hpf slow_bcs_low: the post of bench hpf exited with 1: error: mixmeas corner: unstable\n"
    figures, rows, notes, problems = crossings.parse(text)
    assert figures == {}
    assert len(problems) == 1


def test_parse_garbled_figure_is_a_problem():
    figures, rows, notes, problems = crossings.parse("mixer fast_cold_low: gain_db=19.2, if_mv=abc\n")
    assert problems and figures == {}


# the record
def spread_record(folder, values):
    rows = [{"row": "gain_sampled", "where": f"fast_hot_low sample {index + 1}", "value": str(value),
             "unit": "dB", "netlist": "schematic"} for index, value in enumerate(values)]
    record = {"command": "signoff sim crossings/gain_spread.toml mixer", "commit": "abc", "figures": {},
              "problems": [], "returncode": 0, "rows": {"gain_sampled": "met on the schematic"}, "values": rows}
    path = folder / "spread" / "fast_hot_low" / "mixer.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))


@pytest.mark.parametrize("values", [[18.5, 19.0, 21.5], [21.5, 19.0, 18.5]])
def test_spread_statistics_in_both_orders(values, tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    spread_record(tmp_path, values)
    config = crossings.load("crossings/gain_spread.toml")
    lines, missing, failures, misses = crossings.spread_section(config, "spread", "fast_hot_low", "mixer", 3)
    text = "\n".join(lines)
    assert "| least | 18.5 dB |" in text
    assert "| greatest | 21.5 dB |" in text
    assert "| mean | 19.67 dB |" in text
    # sample sigma (n - 1); the population sigma would read 1.31
    assert "| sigma (n - 1) | 1.61 dB |" in text
    assert f"fast_hot_low sample {values.index(18.5) + 1}." in text
    assert not (missing or failures or misses)


def test_spread_missed_row_is_a_miss_not_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    spread_record(tmp_path, [18.4, 17.8])
    path = tmp_path / "spread" / "fast_hot_low" / "mixer.json"
    record = json.loads(path.read_text())
    record.update(returncode=1, rows={"gain_sampled": "missed on the schematic"})
    path.write_text(json.dumps(record))
    config = crossings.load("crossings/gain_spread.toml")
    lines, missing, failures, misses = crossings.spread_section(config, "spread", "fast_hot_low", "mixer", 2)
    assert not failures
    assert misses and "missed" in misses[0]
    assert "| least | 17.8 dB |" in "\n".join(lines)


def test_spread_exit_without_a_missed_row_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    spread_record(tmp_path, [18.4, 18.9])
    path = tmp_path / "spread" / "fast_hot_low" / "mixer.json"
    record = json.loads(path.read_text())
    record.update(returncode=1)
    path.write_text(json.dumps(record))
    config = crossings.load("crossings/gain_spread.toml")
    lines, missing, failures, misses = crossings.spread_section(config, "spread", "fast_hot_low", "mixer", 2)
    assert failures


def test_spread_with_too_few_samples_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    spread_record(tmp_path, [19.0, 20.0])
    config = crossings.load("crossings/gain_spread.toml")
    lines, missing, failures, misses = crossings.spread_section(config, "spread", "fast_hot_low", "mixer", 30)
    assert failures and "2 of 30" in failures[0]


def test_report_lists_runs_not_made_and_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    monkeypatch.setattr(crossings, "DOC", tmp_path / "crossings.md")
    monkeypatch.setattr(crossings, "ROOT", Path(__file__).resolve().parent.parent)
    failed = {"command": "signoff sim crossings/crossings.toml hpf", "commit": "abc", "ok": False,
              "problems": ["hpf slow_bcs_low: the post of bench hpf exited with 1"], "returncode": 1,
              "figures": {}, "rows": {}, "notes": [], "values": []}
    path = tmp_path / "runs" / "slow_bcs_low" / "hpf.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(failed))
    args = type("Args", (), {"config": "crossings/crossings.toml", "spread": "crossings/gain_spread.toml",
                             "samples": 30})
    assert crossings.report(args) == 1
    text = (tmp_path / "crossings.md").read_text()
    assert "hpf at slow_bcs_low: hpf slow_bcs_low: the post of bench hpf exited with 1" in text
    assert "- slow_bcs_low: mixer, offset, headroom, pdn" in text
    assert "- gain spread" in text


def test_unknown_crossing_fails():
    with pytest.raises(crossings.CrossingError, match="unknown crossing"):
        crossings.select(["slow_hot_low"], "slow_hot_lo", "crossing")


def test_row_figure_not_printed_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    record = {"command": "signoff sim crossings/crossings.toml hpf", "commit": "abc", "problems": [],
              "returncode": 0, "figures": {"band_gain_db": 30.7}, "rows": {}, "notes": [], "values": []}
    path = tmp_path / "runs" / "slow_bcs_low" / "hpf.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))
    config = crossings.load("crossings/crossings.toml")
    corner = next(corner for corner in config["corner"] if corner["name"] == "slow_bcs_low")
    lines, missing, failures, misses = crossings.crossing_section(config, corner, ["hpf"], "runs")
    assert failures == ["hpf.corner_khz at slow_bcs_low: the run printed no such figure"]
