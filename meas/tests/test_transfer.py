# Transfer gain tests

import numpy as np
import pytest

from meas.tests.helpers import NS, Timeline, fast, run, write_wave

LEVELS = [-0.25, -0.1, 0.05, 0.2, 0.25, -0.2]


def transfer_file(folder, gain, offset, skip_junk=2, columns=None):
    line = Timeline(fast(skip_junk + len(LEVELS)))
    vid = np.zeros_like(line.time)
    vod = np.zeros_like(line.time)

    # Start each phase away from its final value so a read at the rising edge is caught
    for index in range(skip_junk + len(LEVELS)):
        rise, fall = line.p2_phase(index)
        level = LEVELS[index - skip_junk] if index >= skip_junk else 0.3
        final = gain * level + offset if index >= skip_junk else 0.9
        inside = line.within((rise - 1 * NS, fall + 1 * NS))
        vid[inside] = level
        vod[inside] = final * (1 - np.exp(-(line.time[inside] - rise + 1 * NS) / (3 * NS)))
    data = {"vid": vid, "vod": vod, "p1": line.p1, "p2": line.p2}
    if columns is not None:
        data = {name: data[name] for name in columns}
    write_wave(folder / "transfer.txt", ("time", line.time), data)


@pytest.mark.parametrize("gain, offset", [(2.0, 0.003), (-2.0, -0.004), (1.97, 0.0)])
def test_gain_and_offset(tmp_path, gain, offset):
    transfer_file(tmp_path, gain, offset)
    result = run("transfer", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.figures["gain"] == pytest.approx(gain, abs=1e-4)
    assert result.figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.05)


def test_skip_drops_early_phases(tmp_path):
    transfer_file(tmp_path, 2.0, 0.0)
    result = run("transfer", tmp_path, "--skip", "0")
    assert result.returncode == 0, result.stderr
    assert abs(result.figures["gain"] - 2.0) > 0.05


@pytest.mark.parametrize("skip, exact", [(8, True), (7, False)])
def test_skip_count_is_exact(tmp_path, skip, exact):
    transfer_file(tmp_path, 2.0, 0.0, skip_junk=8)
    result = run("transfer", tmp_path, "--skip", skip)
    assert result.returncode == 0, result.stderr
    if exact:
        assert result.figures["gain"] == pytest.approx(2.0, abs=1e-4)
    else:
        assert abs(result.figures["gain"] - 2.0) > 0.01


def test_too_few_levels(tmp_path):
    transfer_file(tmp_path, 2.0, 0.0)
    result = run("transfer", tmp_path, "--skip", "6")
    assert result.returncode != 0
    assert "gain" not in result.figures


@pytest.mark.parametrize("columns", [("vid", "p1", "p2"), ("vid", "vod", "p1")])
def test_missing_column(tmp_path, columns):
    transfer_file(tmp_path, 2.0, 0.0, columns=columns)
    result = run("transfer", tmp_path)
    assert result.returncode != 0
    assert result.figures == {}


def test_missing_file(tmp_path):
    assert run("transfer", tmp_path).returncode != 0


def test_garbled_row(tmp_path):
    transfer_file(tmp_path, 2.0, 0.0)
    lines = (tmp_path / "transfer.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / "transfer.txt").write_text("\n".join(lines) + "\n")
    result = run("transfer", tmp_path)
    assert result.returncode != 0
    assert "transfer.txt:51" in result.stderr
