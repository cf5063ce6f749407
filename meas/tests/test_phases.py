# Phase error tests

import numpy as np
import pytest

from meas.tests.helpers import NS, VDD, Timeline, clock, fast, held, run, write_wave

AT = 40 * NS
POSITIVE, NEGATIVE = 0.5, -0.49
SLEEP = 8


def phases_file(folder, errors, anchor="pd_fall", drop=None, refs=(POSITIVE, NEGATIVE), refs_first=True,
                start_pd=False, sleeps=1):
    # Place the held references before the sleep with pd_fall, and where asked with start
    lengths, held_at = [], []
    if anchor == "pd_fall":
        lengths += fast(2)
        for _ in refs:
            held_at.append(len(lengths))
            lengths += held() + fast(1)
        sleep_from = len(lengths)
        lengths += fast(SLEEP)
        counted_from = len(lengths)
        lengths += fast(len(errors))
    else:
        if not refs_first:
            lengths += fast(len(errors))
        for _ in refs:
            held_at.append(len(lengths))
            lengths += held()
        counted_from = len(lengths) if refs_first else 0
        if refs_first:
            lengths += fast(len(errors))
    line = Timeline(lengths)
    time = line.time
    vod = np.zeros_like(time)
    vid = np.zeros_like(time)

    # Hold each reference flat through its phase
    for index, level in zip(held_at, refs):
        inside = line.within(line.p2_phase(index))
        vod[inside] = level
        vid[inside] = level / 2

    # Alternate the input sign and decay each phase error toward the end of the phase
    for number, error in enumerate(errors, start=1):
        rise, fall = line.p2_phase(counted_from + number - 1)
        sign = 1 if number % 2 else -1
        reference = POSITIVE if sign > 0 else NEGATIVE
        inside = line.within((rise, fall))
        decay = np.exp(-(time[inside] - rise - AT) / (3 * NS))
        vod[inside] = reference * (1 + error / 100 * decay)
        vid[inside] = sign * 0.25

    data = {"vod": vod, "vid": vid, "p2": line.p2}
    if anchor == "pd_fall":
        pd_rise = line.p2_intervals[sleep_from][0] - 30 * NS
        pd_fall = line.p2_intervals[counted_from][0] - 2 * NS

        # Start asleep up to 10 ns into the first p1 where asked, and add a short
        # second sleep inside the first held reference where asked
        intervals = [(pd_rise, pd_fall)]
        if sleeps == 2:
            start = line.p2_intervals[held_at[0]][0]
            intervals.insert(0, (start + 200 * NS, start + 300 * NS))
        data["pd"] = clock(time, intervals)
        if start_pd:
            data["pd"][time < 10 * NS] = VDD
        asleep = (time >= pd_rise) & (time < pd_fall)
        h1 = np.full_like(time, 0.6)
        h2 = np.full_like(time, 0.45)
        h1[asleep] = 0.58 + 2e4 * (time[asleep] - pd_rise)
        h2[asleep] = 0.46 - 1e4 * (time[asleep] - pd_rise)
        data["h1"], data["h2"] = h1, h2
    data.pop(drop, None)
    write_wave(folder / "phases.txt", ("time", time), data)
    return line


WAKE = ["--at", AT, "--anchor", "pd_fall", "--first", 4, "--last", 12]
TO_END = ["--at", AT, "--anchor", "pd_fall", "--first", 4]
HUGE = [30.0, 20.0, 10.0]
TAIL = [40.0, 40.0]


@pytest.mark.parametrize("errors, worst, worst_phase", [
    (HUGE + [0.09, 0.05, 0.03, 0.2, 0.01, 0.04, 0.02, 0.03, 0.01] + TAIL, 0.2, 7),
    (HUGE + [0.09, 0.05, 0.03, 0.01, 0.01, 0.04, 0.3, 0.03, 0.01] + TAIL, 0.3, 10),
    (HUGE + [0.09, 0.05, 0.03, 0.01, 0.01, 0.04, 0.02, 0.03, 0.01] + TAIL, 0.09, 4),
])
def test_wake_worst_phase(tmp_path, errors, worst, worst_phase):
    line = phases_file(tmp_path, errors)
    result = run("phases", tmp_path, *WAKE)
    assert result.returncode == 0, result.stderr
    assert result.figures["err_pct"] == pytest.approx(worst, rel=1e-3)
    assert result.figures["err_phase"] == worst_phase

    # Expect the drift from 100 ns after sleep starts to 1 ns before release
    pd_rise = line.p2_intervals[2 + 4][0] - 30 * NS + 0.1 * NS
    pd_fall = line.p2_intervals[2 + 4 + SLEEP][0] - 2 * NS + 0.1 * NS
    span = (pd_fall - NS) - (pd_rise + 100 * NS)
    assert result.figures["held1_drift_mv"] == pytest.approx(2e4 * span * 1e3, rel=2e-3)
    assert result.figures["held2_drift_mv"] == pytest.approx(1e4 * span * 1e3, rel=2e-3)


@pytest.mark.parametrize("refs_first", [True, False])
def test_start_anchor(tmp_path, refs_first):
    errors = [50.0] * 19 + [0.02, 0.07, 0.01, 0.03]
    phases_file(tmp_path, errors, anchor="start", refs_first=refs_first)
    result = run("phases", tmp_path, "--at", AT, "--anchor", "start", "--first", 20, "--last", 23)
    assert result.returncode == 0, result.stderr
    assert result.figures["err_pct"] == pytest.approx(0.07, rel=1e-3)
    assert result.figures["err_phase"] == 21
    assert "held1_drift_mv" not in result.figures


def test_too_few_phases(tmp_path):
    phases_file(tmp_path, HUGE + [0.01] * 5)
    result = run("phases", tmp_path, *WAKE)
    assert result.returncode != 0
    assert result.figures == {}


def test_reference_sign_missing(tmp_path):
    phases_file(tmp_path, HUGE + [0.01] * 9, refs=(POSITIVE,))
    assert run("phases", tmp_path, *WAKE).returncode != 0


@pytest.mark.parametrize("column", ["h2", "pd", "vid"])
def test_missing_column(tmp_path, column):
    phases_file(tmp_path, HUGE + [0.01] * 9, drop=column)
    result = run("phases", tmp_path, *WAKE)
    assert result.returncode != 0
    assert result.figures == {}


def test_nan_in_file(tmp_path):
    phases_file(tmp_path, HUGE + [0.01] * 9)
    path = tmp_path / "phases.txt"
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[1] = "nan"
    lines[200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run("phases", tmp_path, *WAKE).returncode != 0


@pytest.mark.parametrize("errors, worst, worst_phase", [
    (HUGE + [0.09, 0.05, 0.03, 0.01, 0.01, 0.04, 0.02, 0.03, 0.01, 0.02, 0.5, 0.01], 0.5, 14),
    (HUGE + [0.6, 0.05, 0.03, 0.01, 0.01, 0.04, 0.02, 0.03, 0.01, 0.02, 0.5, 0.01], 0.6, 4),
    (HUGE + [0.09, 0.05, 0.03, 0.01, 0.01, 0.04, 0.02, 0.03, 0.01, 0.02, 0.01, 0.7], 0.7, 15),
])
def test_wake_to_the_end(tmp_path, errors, worst, worst_phase):
    phases_file(tmp_path, errors)
    result = run("phases", tmp_path, *TO_END)
    assert result.returncode == 0, result.stderr
    assert result.figures["err_pct"] == pytest.approx(worst, rel=1e-3)
    assert result.figures["err_phase"] == worst_phase


def test_last_limits_the_count(tmp_path):
    # A worst phase past --last is left out when --last is given
    phases_file(tmp_path, HUGE + [0.09, 0.05, 0.03, 0.01, 0.01, 0.04, 0.02, 0.03, 0.01, 0.02, 0.5, 0.01])
    result = run("phases", tmp_path, *WAKE)
    assert result.returncode == 0, result.stderr
    assert result.figures["err_pct"] == pytest.approx(0.09, rel=1e-3)


def test_first_past_the_end(tmp_path):
    phases_file(tmp_path, HUGE + [0.01] * 3)
    result = run("phases", tmp_path, "--at", AT, "--anchor", "pd_fall", "--first", 7)
    assert result.returncode != 0
    assert result.figures == {}


@pytest.mark.parametrize("errors, worst, worst_phase", [
    (HUGE + [0.09, 0.05, 0.3, 0.01, 0.01, 0.04, 0.02, 0.03, 0.01], 0.3, 6),
    (HUGE + [0.09, 0.05, 0.03, 0.01, 0.01, 0.04, 0.02, 0.03, 0.4], 0.4, 12),
])
def test_start_in_power_down(tmp_path, errors, worst, worst_phase):
    # The release from the start must not be taken for the end of the sleep
    line = phases_file(tmp_path, errors, start_pd=True)
    result = run("phases", tmp_path, *TO_END)
    assert result.returncode == 0, result.stderr
    assert result.figures["err_pct"] == pytest.approx(worst, rel=1e-3)
    assert result.figures["err_phase"] == worst_phase
    pd_rise = line.p2_intervals[2 + 4][0] - 30 * NS + 0.1 * NS
    pd_fall = line.p2_intervals[2 + 4 + SLEEP][0] - 2 * NS + 0.1 * NS
    span = (pd_fall - NS) - (pd_rise + 100 * NS)
    assert result.figures["held1_drift_mv"] == pytest.approx(2e4 * span * 1e3, rel=2e-3)


def test_start_in_power_down_without_sleep(tmp_path):
    phases_file(tmp_path, HUGE + [0.01] * 9, start_pd=True)
    path = tmp_path / "phases.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("pd")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = f"{VDD if float(fields[0]) < 10 * NS else 0.0:.10e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    result = run("phases", tmp_path, *TO_END)
    assert result.returncode != 0
    assert result.figures == {}


@pytest.mark.parametrize("start_pd", [False, True])
def test_two_sleeps(tmp_path, start_pd):
    phases_file(tmp_path, HUGE + [0.01] * 9, start_pd=start_pd, sleeps=2)
    result = run("phases", tmp_path, *TO_END)
    assert result.returncode != 0
    assert result.figures == {}
