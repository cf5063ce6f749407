# Model spectrum tests

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from meas import spectrum
from meas.modelrun import phases
from meas.tests.helpers import ROOT
from meas.wavefile import MeasError

EXAMPLE = os.path.join(ROOT, "tests", "cases", "model", "params_example.txt")


def tones(samples, signal_bin, spurs):
    # A full-scale sine and harmonics given as (order, dBc)
    index = np.arange(samples)
    angle = 2 * math.pi * signal_bin * index / samples
    wave = 0.5 * np.sin(angle) + 0.01
    for order, level in spurs:
        wave += 0.5 * 10 ** (level / 20) * np.sin(order * angle + 0.3)
    return wave


def test_third_harmonic():
    ratio, spur_bin = spectrum.sfdr(tones(4096, 2047, [(3, -70)]), 2047)
    assert ratio == pytest.approx(70.0, abs=0.01)
    assert spur_bin == 3 * 2047 - 4096


@pytest.mark.parametrize("second, third", [(-75, -70), (-70, -75)])
def test_worst_spur_either_order(second, third):
    ratio, _ = spectrum.sfdr(tones(4096, 2047, [(2, second), (3, third)]), 2047)
    assert ratio == pytest.approx(70.0, abs=0.01)


def test_signal_not_largest_fails():
    with pytest.raises(MeasError):
        spectrum.sfdr(tones(256, 127, [(3, 6)]), 127)


def test_cycles_near_nyquist():
    assert spectrum.cycles_near_nyquist(4096) == 2047
    assert spectrum.cycles_near_nyquist(1000) == 499


@pytest.mark.parametrize("text", [
    "phase 1 rise_s 1e-7 end_vo 0.5\nphase 3 rise_s 3e-7 end_vo 0.5\n",
    "phase 1 rise_s 1e-7 end_vo 0.5x\n",
    "phase 1 rise_s 1e-7\n",
    "phase 1 rise_s 1e-7 end_vo nan\n",
])
def test_garbled_model_output_fails(text):
    with pytest.raises(MeasError):
        phases(text)


def run_spectrum(params, *args):
    return subprocess.run([sys.executable, "-m", "meas.spectrum", str(params), *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_model_second_harmonic(tmp_path):
    # 1/A = ginv1*v gives HD2 of ginv1*A/beta at the settled output, 41.6 dB here
    lines = []
    with open(EXAMPLE) as handle:
        for line in handle:
            name = line.split()[0] if line.split() else ""
            values = {"ginv0_fast": "0", "ginv1_fast": "0.01", "ginv2_fast": "0"}
            lines.append(f"{name} {values[name]}\n" if name in values else line)
    params = tmp_path / "params.txt"
    params.write_text("".join(lines))
    result = run_spectrum(params, "--samples", "256")
    assert result.returncode == 0, result.stderr
    assert "127 cycles in N = 256" in result.stdout and "rectangular" in result.stdout
    ratio = float(result.stdout.split("sfdr_db = ")[1].split()[0])
    assert ratio == pytest.approx(-20 * math.log10(0.01 * 0.25 / 0.3), abs=0.3)


def test_garbled_params_fail(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(open(EXAMPLE).read().replace("gbw_fast 200e6", "gbw_fast 200e6 Hz"))
    result = run_spectrum(params, "--samples", "64")
    assert result.returncode != 0
    assert "sfdr_db" not in result.stdout and "gbw_fast" in result.stderr


def test_missing_model_fails(tmp_path):
    result = run_spectrum(EXAMPLE, "--samples", "64", "--model", str(tmp_path / "none"))
    assert result.returncode != 0 and "not found" in result.stderr


def test_cycles_not_prime_fail():
    result = run_spectrum(EXAMPLE, "--samples", "256", "--cycles", "64")
    assert result.returncode != 0
