# Stimulus typer tests

import importlib.util
import os
import re

import pytest

from meas.tests.helpers import ROOT

SPEC = importlib.util.spec_from_file_location("stimgen", os.path.join(ROOT, "tools", "stimgen.py"))
stimgen = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stimgen)


def times(path):
    text = path.read_text().replace("\n+", " ")
    return [[float(word[:-1]) for word in source.split()[0::2]] for source in re.findall(r"pwl\((.*?)\)", text)]


def test_every_time_rises(tmp_path):
    # Past 10 us, 0.2 ns edges must stay apart in every source
    stimgen.main(str(tmp_path))
    for name in ("wake", "startup_lp"):
        for series in times(tmp_path / f"{name}.inc"):
            assert all(later > earlier for earlier, later in zip(series, series[1:])), name
    last = max(max(series) for series in times(tmp_path / "wake.inc"))
    assert last > 25000


def edges(points):
    rises = [time for (time, value), (_, before) in zip(points[1:], points) if value and not before]
    falls = [time for (time, value), (_, before) in zip(points[1:], points) if before and not value]
    return rises, falls


def test_wake_deck_stops_with_its_stimulus():
    seq, _ = stimgen.wake(stimgen.WAKE_WINDOWS)
    with open(os.path.join(ROOT, "benches", "wake.sp")) as handle:
        stop = re.search(r"^tran\s+\S+\s+(\d+)n", handle.read(), re.M)
    assert stop and float(stop.group(1)) == pytest.approx(seq.time * 1e9, abs=0.01)


def test_wake_cases():
    # Three sleeps of 5 us, each window counted from the phase of the release
    seq, _ = stimgen.wake((12, 11, 12))
    rises, falls = edges(seq.pd)
    assert len(rises) == 3 and len(falls) == 4
    falls = falls[1:]
    for rise, fall in zip(rises, falls):
        assert 5e-6 <= fall - rise < 5.2e-6
    p2_rises, _ = edges(seq.p2)
    p1_rises, _ = edges(seq.p1)
    for fall, edge, window, end in zip(falls, ("p2", "p1", "p2"), (12, 11, 12), rises[1:] + [seq.time]):
        next_edge = min(time for time in (p2_rises if edge == "p2" else p1_rises) if time > fall)
        assert next_edge - fall == pytest.approx(2e-9)
        assert len([time for time in p2_rises if fall < time < end]) >= window
    mode = [(time, value) for time, value in seq.mode]
    assert [value for _, value in mode] == [1, 1, 0, 0, 1]
    assert rises[1] < mode[2][0] < rises[2] < mode[4][0] < falls[2]


def test_start_in_power_down(tmp_path):
    # pd starts high and falls before the first p1, and the DC value is its start
    stimgen.write("case", stimgen.steady(2, stimgen.FAST), "case", str(tmp_path))
    text = (tmp_path / "case.inc").read_text()
    assert "vpds pds 0 dc {vdd} pwl(\n+ 0.0000n {vdd} 198.0000n {vdd} 198.2000n 0 )" in text
    assert "vp1s p1s 0 dc 0 pwl(\n+ 0.0000n 0 200.0000n 0 200.2000n {vdd}" in text


def test_repeated_time_fails():
    with pytest.raises(stimgen.StimulusError):
        stimgen.pwl("case", [(0.0, 0), (1e-9, 1), (1e-9 + 1e-14, 0)], str)


def test_decreasing_time_fails():
    seq = stimgen.Sequence()
    seq.cycle(stimgen.FULL)
    with pytest.raises(stimgen.StimulusError):
        seq.level("pd", 100e-9, 1)


def test_table_changes_at_edge_middles(tmp_path):
    # Logic switches at the middle of each 0.2 ns edge, and vid follows its ramp
    seq = stimgen.steady(2, stimgen.FAST)
    stimgen.write_table("case", seq, "case", str(tmp_path))
    rows = [line.split() for line in (tmp_path / "case.tbl").read_text().splitlines() if not line.startswith("#")]
    rows = {round(float(row[0]) * 1e9, 4): row[1:] for row in rows}
    assert rows[0.0] == ["0", "0", "1", "1", "0"]
    assert rows[198.1] == ["0", "0", "1", "0", "0"]
    assert rows[200.1] == ["1", "0", "1", "0", "0.025"]
    assert rows[248.1][:2] == ["0", "0"] and rows[250.1][:2] == ["0", "1"]
    assert rows[301.0][4] == "-0.25"
    assert max(rows) == pytest.approx(seq.time * 1e9)
