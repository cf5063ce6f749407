# Model bench tests

import math

import numpy as np
import pytest

from meas import model
from meas.tests.helpers import NS
from meas.wavefile import MeasError


def test_margin_of_a_two_pole_loop():
    # beta*A0 = 300, crossover near beta*gbw = 60 MHz, second pole at 2.414 times it gives about 67.5 deg
    beta, gbw, ginv0 = 0.3, 200e6, 1e-3
    margin, crossing = model.phase_margin(beta, gbw, 2.414 * 60e6, ginv0)
    assert crossing == pytest.approx(55.4e6, rel=0.02)
    wc, wp1, wp2 = 2 * math.pi * crossing, 2 * math.pi * gbw * ginv0, 2 * math.pi * 2.414 * 60e6
    assert beta / ginv0 / math.sqrt((1 + (wc / wp1) ** 2) * (1 + (wc / wp2) ** 2)) == pytest.approx(1, rel=1e-6)
    assert margin == pytest.approx(180 - math.degrees(math.atan(wc / wp1) + math.atan(wc / wp2)), abs=1e-6)
    assert 64 < margin < 71


def test_margin_falls_with_a_third_of_the_compensation():
    nominal, _ = model.phase_margin(0.3, 200e6, 145e6, 1e-3)
    fault, _ = model.phase_margin(0.3, 600e6, 145e6, 1e-3)
    assert fault < 50 < 55 < nominal


def test_margin_refuses_a_loop_below_unity():
    with pytest.raises(MeasError):
        model.phase_margin(0.3, 200e6, 145e6, 0.5)
    with pytest.raises(MeasError):
        model.phase_margin(0.3, -1, 145e6, 1e-3)


def test_params_reader(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# corner tt\ncorner tt\ngbw_fast 2e8  # Hz\n")
    params = model.read_params(path)
    assert model.number(params, "gbw_fast") == 2e8
    with pytest.raises(MeasError):
        model.number(params, "corner")
    with pytest.raises(MeasError):
        model.number(params, "p2_fast")
    path.write_text("gbw_fast 2e8\ngbw_fast 3e8\n")
    with pytest.raises(MeasError):
        model.read_params(path)
    path.write_text("gbw_fast\n")
    with pytest.raises(MeasError):
        model.read_params(path)


def test_clock_trace_has_vertical_edges(tmp_path):
    path = tmp_path / "stim.tbl"
    path.write_text("# time p1 p2 mode pd vid\n0 0 0 1 1 0\n100e-9 0 1 1 0 0.25\n150e-9 0 0 1 0 0.25\n")
    time, p2 = model.clock_trace(path, 2)
    assert list(p2) == [0, 0, 1, 1, 0]
    assert np.interp(99.9e-9, time, p2) == 0 and np.interp(100.1e-9, time, p2) == 1
    path.write_text("0 0 0 1 1\n")
    with pytest.raises(MeasError):
        model.clock_trace(path, 2)


def held_wave(rises, tau, finals, delay=0.0):
    time = np.arange(0, rises[-1] + 1100 * NS, 0.05 * NS)
    vod = np.zeros_like(time)
    p2 = np.zeros_like(time)
    for rise, final in zip(rises, finals):
        inside = (time >= rise) & (time < rise + 1000 * NS)
        p2[inside] = 1
        since = np.maximum(time[inside] - rise - delay, 0)
        vod[inside] = final * (1 - np.exp(-since / tau))
    return time, vod, p2


def test_whole_step_reads_the_largest_difference():
    rises = [200 * NS, 1300 * NS]
    transistors = held_wave(rises, 3 * NS, [0.5, -0.5])
    same = model.whole_step(transistors, transistors)
    assert same == pytest.approx(0, abs=1e-9)

    # A slower model differs most at 5 ns, where exp(-5/3) - exp(-5/4) is largest in the window
    slower = held_wave(rises, 4 * NS, [0.5, -0.5])
    expected = 100 * 0.5 * (math.exp(-5 / 4) - math.exp(-5 / 3))
    assert model.whole_step(slower, transistors) == pytest.approx(expected, rel=0.01)
    assert model.whole_step(transistors, slower) == pytest.approx(expected, rel=0.01)


def test_whole_step_refuses_unmatched_phases():
    transistors = held_wave([200 * NS, 1300 * NS], 3 * NS, [0.5, -0.5])
    shifted = held_wave([210 * NS, 1310 * NS], 3 * NS, [0.5, -0.5])
    with pytest.raises(MeasError):
        model.whole_step(shifted, transistors)
    single = held_wave([200 * NS], 3 * NS, [0.5])
    with pytest.raises(MeasError):
        model.whole_step(single, transistors)


def test_held_errors_are_signed():
    rises = [200 * NS, 1300 * NS]
    time, vod, p2 = held_wave(rises, 5 * NS, [0.5, -0.5])
    errors = model.held_errors(time, vod, p2, "test")
    assert [rise for rise, _ in errors] == pytest.approx(rises, abs=0.1 * NS)
    assert errors[0][1] == pytest.approx(-0.5 * math.exp(-8), rel=0.01)
    assert errors[1][1] == pytest.approx(0.5 * math.exp(-8), rel=0.01)
