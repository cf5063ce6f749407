# Bias loop margin tests

import math

import numpy as np

from meas.tests.helpers import run, write_wave
from meas.tests.test_loop import FREQUENCY, Loop, analytic, crossing

FOLLOWER = {"gm": 70e-6, "load_cap": 4e-12, "pole": 400e6}


def follower_ratio(frequency, gm, load_cap, pole):
    s = 2j * np.pi * frequency
    return gm / (s * load_cap + 1e-6) / (1 + s / (2 * np.pi * pole))


def follower_runs(sign=1.0, **args):
    # Vinj = 1 between b (source) and a (load), so v(b) = 1/(1 + T) and v(a) = v(b) - 1
    ratio = sign * follower_ratio(FREQUENCY, **(args or FOLLOWER))
    vb = 1 / (1 + ratio)
    return {"va": vb - 1, "vb": vb}


def bench_files(folder, servo_fast=None, servo_lp=None, follower=None, drop=None):
    data = {"vb1_fast": (servo_fast or Loop()).cm_runs(),
            "vb1_lp": (servo_lp or Loop(gc=0.15e-3, pole=30e6)).cm_runs()}
    for name, runs in data.items():
        for run_name, vectors in (("v", runs[:3]), ("i", runs[3:])):
            columns = dict(zip(("va", "vb", "iv"), vectors))
            write_wave(folder / f"{name}_{run_name}.txt", ("frequency", FREQUENCY), columns)
    write_wave(folder / "vcmi.txt", ("frequency", FREQUENCY), follower or follower_runs())
    if drop:
        (folder / drop).unlink()


def test_margins(tmp_path):
    bench_files(tmp_path)
    result = run("bias_loops", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = {"vb1_fast": analytic("cm", {}), "vb1_lp": analytic("cm", {"gc": 0.15e-3, "pole": 30e6}),
                "vcmi": crossing(lambda frequency: follower_ratio(frequency, **FOLLOWER))}
    for name, (frequency, pm) in expected.items():
        assert abs(result.figures[f"{name}_pm_deg"] - pm) < 0.1
        assert math.isclose(result.figures[f"{name}_ugf_mhz"], frequency / 1e6, rel_tol=2e-3)
    # the three loops differ, so a swapped file shows
    assert abs(result.figures["vb1_fast_pm_deg"] - result.figures["vb1_lp_pm_deg"]) > 5
    assert abs(result.figures["vb1_lp_pm_deg"] - result.figures["vcmi_pm_deg"]) > 5


def test_follower_factor_of_two(tmp_path):
    bench_files(tmp_path, follower=follower_runs(**dict(FOLLOWER, gm=140e-6)))
    result = run("bias_loops", tmp_path)
    frequency, _ = crossing(lambda f: follower_ratio(f, **FOLLOWER))
    assert result.figures["vcmi_ugf_mhz"] > 1.8 * frequency / 1e6


def test_follower_reversed(tmp_path):
    runs = follower_runs()
    bench_files(tmp_path, follower={"va": runs["vb"], "vb": runs["va"]})
    result = run("bias_loops", tmp_path)
    assert result.returncode != 0
    assert "vcmi_pm_deg" not in result.figures
    assert "vb1_fast_pm_deg" in result.figures


def test_follower_positive_feedback(tmp_path):
    bench_files(tmp_path, follower=follower_runs(sign=-1.0))
    result = run("bias_loops", tmp_path)
    assert result.returncode != 0
    assert "vcmi_pm_deg" not in result.figures


def test_servo_positive_feedback(tmp_path):
    bench_files(tmp_path, servo_lp=Loop(gc=-0.15e-3))
    result = run("bias_loops", tmp_path)
    assert result.returncode != 0
    assert "vb1_lp_pm_deg" not in result.figures
    assert "vb1_fast_pm_deg" in result.figures


def test_missing_file(tmp_path):
    bench_files(tmp_path, drop="vb1_lp_i.txt")
    result = run("bias_loops", tmp_path)
    assert result.returncode != 0
    assert "vb1_lp_i.txt" in result.stderr


def test_garbled_file(tmp_path):
    bench_files(tmp_path)
    text = (tmp_path / "vcmi.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "vcmi.txt").write_text("\n".join(text) + "\n")
    result = run("bias_loops", tmp_path)
    assert result.returncode != 0
    assert "vcmi_pm_deg" not in result.figures


def test_no_folder():
    result = run("bias_loops", "/nonexistent/folder")
    assert result.returncode != 0
