# Noise estimate tests

import math

import pytest

from meas.tests.helpers import run


def ktc_uv(celsius):
    return math.sqrt(2 * 1.380649e-23 * (celsius + 273.15) / 1e-12) * 1e6


@pytest.mark.parametrize("temp", ["27", "-40", "125"])
def test_noise_sum(tmp_path, temp):
    # Give an inoise referred to the OTA gate, so a figure taken from it instead of onoise / 2 is caught
    (tmp_path / "noise.txt").write_text("onoise_total = 2.600000e-04\ninoise_total = 8.125000e-05\n")
    result = run("noise", tmp_path, temp=temp)
    assert result.returncode == 0, result.stderr
    ktc = ktc_uv(float(temp))
    assert result.figures["vn_ota_uvrms"] == pytest.approx(130.0, rel=1e-6)
    assert result.figures["vn_ktc_uvrms"] == pytest.approx(ktc, rel=1e-5)
    assert result.figures["vn_uvrms"] == pytest.approx(math.hypot(130.0, ktc), rel=1e-5)


def test_temperature_unset(tmp_path):
    (tmp_path / "noise.txt").write_text("onoise_total = 2.6e-04\n")
    result = run("noise", tmp_path, temp=None)
    assert result.returncode != 0
    assert result.figures == {}


@pytest.mark.parametrize("text", [
    "inoise_total = 1.3e-04\n",
    "onoise_total = 2.6e-04 V\n",
    "onoise_total = abc\n",
    "onoise_total = nan\n",
    "",
])
def test_garbled_input(tmp_path, text):
    (tmp_path / "noise.txt").write_text(text)
    assert run("noise", tmp_path).returncode != 0


def test_missing_file(tmp_path):
    assert run("noise", tmp_path).returncode != 0
