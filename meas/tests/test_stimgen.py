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
    for name in ("wake_mode", "wake", "startup_lp"):
        for series in times(tmp_path / f"{name}.inc"):
            assert all(later > earlier for earlier, later in zip(series, series[1:])), name
    last = max(max(series) for series in times(tmp_path / "wake_mode.inc"))
    assert last > 11000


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
