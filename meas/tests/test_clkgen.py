# Clock generator check tests

import numpy as np
import pytest

from meas.clkgen import CLOCKED
from meas.tests.helpers import NS, VDD, clock, run, write_wave

PERIOD = 100 * NS
END = 2700 * NS
SLEEPS = [(0.0, 548 * NS), (1270 * NS, 1900 * NS)]
MODE_FALL, MODE_RISE = 1500 * NS, 2230 * NS
HOLD = 300 * NS
CM_GAP = 1 * NS
PDA_DELAY = 2.5 * NS
MODEQ_LAG = 0.3 * NS


def asleep(at):
    return any(start <= at <= stop for start, stop in SLEEPS)


def cut(intervals):
    # Keep the parts of each interval that lie awake, ending a phase at a pd entry
    kept = []
    for start, end in intervals:
        if asleep(start):
            continue
        for entry, _ in SLEEPS:
            if start < entry < end:
                end = entry + 0.5 * NS
        kept.append((start, end))
    return kept


def complement(wave):
    return VDD - wave


def clkgen_file(folder, p1d_lag=(0.0, 0.5 * NS), sleep_currents=(1.5e-6, 1.0e-6), drop=None):
    time = np.arange(int(round(END / (0.1 * NS))) + 1) * 0.1 * NS
    starts = np.arange(0, END - PERIOD, PERIOD)
    p1 = [(start, start + 48 * NS) for start in starts]
    p2 = [(start + 50 * NS, start + 98 * NS) for start in starts]
    releases = [stop for _, stop in SLEEPS]

    # Build the switch lines from the bench phases
    p1_awake, p2_awake = cut(p1), cut(p2)
    rise_lag, fall_lag = p1d_lag
    refresh = [(start + 0.5 * NS, end - 0.5 * NS) for start, end in p1_awake
               if all(not (release <= start < release + HOLD) for release in releases)]
    sharing_off = [(start - CM_GAP, end + CM_GAP) for start, end in refresh]
    lines = {
        "p1": clock(time, p1), "p2": clock(time, p2),
        "p1e": clock(time, p1_awake),
        "p1d": clock(time, [(start + rise_lag, end + fall_lag) for start, end in p1_awake]),
        "p2d": clock(time, p2_awake),
        "cmr": clock(time, refresh),
        "cmx": complement(clock(time, sharing_off)),
    }
    for name in ("p1e", "p1d", "p2d", "cmr", "cmx"):
        lines[name + "b"] = complement(lines[name])

    # Gate the bias and load the mode
    lines["pd"] = clock(time, [(start, stop) for start, stop in SLEEPS])
    lines["pda"] = clock(time, [(max(start + PDA_DELAY, 0.0), stop + NS) for start, stop in SLEEPS])
    lines["pdab"] = complement(lines["pda"])
    lines["mode"] = clock(time, [(0.0, MODE_FALL), (MODE_RISE, END)])
    landed = [start for start, _ in p1 if start > MODE_RISE][1] + MODEQ_LAG
    lines["modeq"] = clock(time, [(0.0, MODE_FALL), (landed, END)])
    lines["modeqb"] = complement(lines["modeq"])
    for name in CLOCKED:
        lines.setdefault(name, np.zeros_like(time))

    # Draw supply current, awake and asleep
    current = np.full_like(time, 20e-6)
    for (start, stop), value in zip(SLEEPS, sleep_currents):
        current[(time >= start) & (time <= stop)] = value
    lines["i(vidd)"] = current

    lines.pop(drop, None)
    write_wave(folder / "clkgen.txt", ("time", time), lines)


def figures_of(tmp_path, **options):
    clkgen_file(tmp_path, **options)
    result = run("clkgen", tmp_path)
    assert result.returncode == 0, result.stderr
    return result.figures


def test_known_timing(tmp_path):
    found = figures_of(tmp_path)
    assert found["p1e_to_p1d_ns"] == pytest.approx(0.5, abs=1e-6)
    assert found["phase_gap_ns"] == pytest.approx(1.5, abs=1e-6)
    assert found["cm_gap_ns"] == pytest.approx(1.0, abs=1e-6)
    assert found["pda_delay_ns"] == pytest.approx(PDA_DELAY / NS, abs=1e-6)
    assert found["pda_release_ns"] == pytest.approx(1.0, abs=1e-6)
    assert found["modeq_lag_ns"] == pytest.approx(MODEQ_LAG / NS, abs=1e-6)
    assert found["modeq_p1_edges"] == 2
    assert found["modeq_release1"] == 1 and found["modeq_release2"] == 0
    assert found["edges_pd"] == 0 and found["state_errors"] == 0 and found["entry_glitches"] == 0
    assert found["idd_fast_ua"] == pytest.approx(20.0, rel=1e-6)


def test_refresh_hold(tmp_path):
    found = figures_of(tmp_path)

    # The first refresh after each release is the first p1 that starts 300 ns or more later
    for number, release in enumerate(stop for _, stop in SLEEPS):
        first = np.ceil((release + HOLD) / PERIOD) * PERIOD
        assert found[f"hold{number + 1}_ns"] == pytest.approx((first + 0.5 * NS - release) / NS, abs=1e-6)
        cmx_fall = first + 0.5 * NS - CM_GAP
        assert found[f"cmx_hold{number + 1}_ns"] == pytest.approx((cmx_fall - release) / NS, abs=1e-6)


@pytest.mark.parametrize("rise_lag, fall_lag", [(0.1 * NS, 0.5 * NS), (0.5 * NS, 0.2 * NS)])
def test_p1d_lag_at_fall(tmp_path, rise_lag, fall_lag):
    # Only the fall of the late p1 counts, so a rise lag must not show
    found = figures_of(tmp_path, p1d_lag=(rise_lag, fall_lag))
    assert found["p1e_to_p1d_ns"] == pytest.approx(fall_lag / NS, abs=1e-6)


@pytest.mark.parametrize("currents", [(1.5e-6, 1.0e-6), (1.0e-6, 1.5e-6)])
def test_worst_sleep_current(tmp_path, currents):
    found = figures_of(tmp_path, sleep_currents=currents)
    assert found["idd_pd_ua"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("column", ["p1d", "cmx", "i(vidd)", "xdut.hold6"])
def test_missing_column(tmp_path, column):
    clkgen_file(tmp_path, drop=column)
    result = run("clkgen", tmp_path)
    assert result.returncode != 0
    assert result.figures == {}


def test_missing_file(tmp_path):
    assert run("clkgen", tmp_path).returncode != 0


def test_supply_unset(tmp_path):
    clkgen_file(tmp_path)
    assert run("clkgen", tmp_path, extra_env={"SIGNOFF_VDD": ""}).returncode != 0


def test_folder_unset(tmp_path):
    clkgen_file(tmp_path)
    assert run("clkgen", tmp_path, extra_env={"SIGNOFF_DIR": ""}).returncode != 0


def test_garbled_row(tmp_path):
    clkgen_file(tmp_path)
    path = tmp_path / "clkgen.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run("clkgen", tmp_path)
    assert result.returncode != 0
    assert "clkgen.txt:501" in result.stderr
