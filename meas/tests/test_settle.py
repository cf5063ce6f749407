# Settling tests

import math

import numpy as np
import pytest

from meas.tests.helpers import NS, Timeline, fast, run, write_wave

AT = 40 * NS


def expected_error(tau, length):
    v_at = 1 - math.exp(-AT / tau)
    v_end = 1 - math.exp(-(length - NS) / tau)
    return 100 * abs(v_at - v_end) / v_end


def settle_file(folder, steps, o1_values, drop=None, held_length=1000 * NS):
    # Reset the output to 0 before each step, given as (final vod, tau, held)
    lengths = []
    for final, tau, is_held in steps:
        lengths += [(48 * NS, held_length)] if is_held else fast(1)
    line = Timeline(lengths)
    vod = np.zeros_like(line.time)
    vid = np.zeros_like(line.time)
    o1d = np.full_like(line.time, 0.05)
    for index, (final, tau, is_held) in enumerate(steps):
        rise, fall = line.p2_phase(index)
        inside = line.within((rise, fall + 0.5 * NS))
        vod[inside] = final * (1 - np.exp(-(line.time[inside] - rise) / tau))
        vid[inside] = final / 2
        o1_rise, o1_fall = line.p1_phase(index)
        o1d[line.within((o1_rise, o1_fall))] = o1_values[index]
    data = {"vod": vod, "vid": vid, "p2": line.p2, "p1": line.p1, "o1d": o1d}
    data.pop(drop, None)
    write_wave(folder / "settle.txt", ("time", line.time), data)


def standard_steps(tau_pos, tau_neg, negative_first=False):
    held_pair = [(-0.99, tau_neg, True), (1.0, tau_pos, True)]
    if not negative_first:
        held_pair.reverse()
    return [(0.3, 4 * NS, False)] * 3 + [held_pair[0], (0.2, 4 * NS, False), held_pair[1]]


O1 = [0.3, -0.3, 0.004, -0.012, 0.008, 0.002]


@pytest.mark.parametrize("tau_pos, tau_neg, negative_first", [
    (8 * NS, 6 * NS, False),
    (6 * NS, 8 * NS, False),
    (8 * NS, 6 * NS, True),
    (6 * NS, 8 * NS, True),
])
def test_held_errors(tmp_path, tau_pos, tau_neg, negative_first):
    settle_file(tmp_path, standard_steps(tau_pos, tau_neg, negative_first), O1)
    result = run("settle", tmp_path, "--at", AT)
    assert result.returncode == 0, result.stderr
    pos, neg = expected_error(tau_pos, 1000 * NS), expected_error(tau_neg, 1000 * NS)
    assert result.figures["err_pos_pct"] == pytest.approx(pos, rel=1e-3)
    assert result.figures["err_neg_pct"] == pytest.approx(neg, rel=1e-3)
    assert result.figures["err_pct"] == pytest.approx(max(pos, neg), rel=1e-3)


@pytest.mark.parametrize("values, largest", [
    ([0.3, -0.3, 0.004, -0.012, 0.008, 0.002], 12.0),
    ([-0.3, 0.3, -0.004, 0.015, -0.011, 0.001], 15.0),
])
def test_o1_difference(tmp_path, values, largest):
    settle_file(tmp_path, standard_steps(8 * NS, 6 * NS), values)
    result = run("settle", tmp_path, "--at", AT)
    assert result.returncode == 0, result.stderr
    assert result.figures["o1_diff_mv"] == pytest.approx(largest, rel=1e-6)


def test_one_sign_missing(tmp_path):
    steps = [(0.3, 4 * NS, False)] * 3 + [(1.0, 8 * NS, True)]
    settle_file(tmp_path, steps, O1[:4])
    result = run("settle", tmp_path, "--at", AT)
    assert result.returncode != 0
    assert result.figures == {}


@pytest.mark.parametrize("length", [998 * NS, 600 * NS])
def test_short_held_phase(tmp_path, length):
    settle_file(tmp_path, standard_steps(8 * NS, 6 * NS), O1, held_length=length)
    result = run("settle", tmp_path, "--at", AT)
    assert result.returncode != 0
    assert "less than 1 us" in result.stderr
    assert result.figures == {}


def test_no_held_phase(tmp_path):
    settle_file(tmp_path, [(0.3, 4 * NS, False)] * 4, O1[:4])
    assert run("settle", tmp_path, "--at", AT).returncode != 0


def test_missing_column(tmp_path):
    settle_file(tmp_path, standard_steps(8 * NS, 6 * NS), O1, drop="o1d")
    result = run("settle", tmp_path, "--at", AT)
    assert result.returncode != 0
    assert "o1d" in result.stderr


def test_short_row(tmp_path):
    settle_file(tmp_path, standard_steps(8 * NS, 6 * NS), O1)
    path = tmp_path / "settle.txt"
    lines = path.read_text().splitlines()
    lines[3000] = " ".join(lines[3000].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert run("settle", tmp_path, "--at", AT).returncode != 0
