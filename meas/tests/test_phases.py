# Phase error tests

import numpy as np
import pytest

from meas.tests.helpers import NS, VDD, Timeline, clock, fast, held, run, write_wave

AT = 40 * NS
POSITIVE, NEGATIVE = 0.5, -0.49
SLEEP = 8
TRACKED = {"ctl1": 0.95, "ctl2": 0.42, "vb1": 0.71, "vb2": 0.38}
SIGN_STEP = 2e-3
SLOW_STEP = 20e-3


def level_of(name, sign, fast=True):
    # Give each tracked level a sign and a mode of its own, so a comparison with the wrong one fails
    return TRACKED[name] + sign * SIGN_STEP + (0 if fast else SLOW_STEP)


def phases_file(folder, errors, anchor="pd_fall", drop=None, refs=(POSITIVE, NEGATIVE), refs_first=True,
                start_pd=False, sleeps=1, cases=None):
    # Each case is (errors, offsets of vb2 from its pre-sleep level in each counted phase, sleep in low-power mode)
    if cases is None:
        cases = [(errors, [0.0] * len(errors), False)]

    # Place the held references before the sleeps with pd_fall, and where asked with start
    lengths, held_at, fast_at, slow_at, sleep_at, counted_at = [], [], [], [], [], []
    if anchor == "pd_fall":
        lengths += fast(2)
        for _ in refs:
            held_at.append(len(lengths))
            lengths += held() + fast(1)
        lengths += fast(2)
        for case_errors, _, low_power in cases:
            fast_at += range(len(lengths) - 2, len(lengths))
            if low_power:
                slow_at += range(len(lengths), len(lengths) + 2)
                lengths += [(198 * NS, 198 * NS)] * 2
            sleep_at.append(len(lengths))
            lengths += fast(SLEEP)
            counted_at.append(len(lengths))
            fast_at += range(len(lengths), len(lengths) + len(case_errors))
            lengths += fast(len(case_errors))
    else:
        if not refs_first:
            lengths += fast(len(errors))
        for _ in refs:
            held_at.append(len(lengths))
            lengths += held()
        counted_at.append(len(lengths) if refs_first else 0)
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
    signs = {}
    for index in fast_at + slow_at:
        signs[index] = 1 if index % 2 else -1
        inside = line.within(line.p2_phase(index))
        vod[inside] = POSITIVE if signs[index] > 0 else NEGATIVE
        vid[inside] = signs[index] * 0.25
    for (case_errors, _, _), counted_from in zip(cases, counted_at):
        for number, error in enumerate(case_errors, start=1):
            index = counted_from + number - 1
            rise, fall = line.p2_phase(index)
            sign = 1 if number % 2 else -1
            signs[index] = sign
            reference = POSITIVE if sign > 0 else NEGATIVE
            inside = line.within((rise, fall))
            decay = np.exp(-(time[inside] - rise - AT) / (3 * NS))
            vod[inside] = reference * (1 + error / 100 * decay)
            vid[inside] = sign * 0.25

    data = {"vod": vod, "vid": vid, "p2": line.p2}
    if anchor == "pd_fall":
        intervals = [(line.p2_intervals[begin][0] - 30 * NS, line.p2_intervals[begin + SLEEP][0] - 2 * NS)
                     for begin in sleep_at]

        # Start asleep up to 10 ns into the first p1 where asked, and add a short
        # second sleep inside the first held reference where asked
        if sleeps == 2:
            start = line.p2_intervals[held_at[0]][0]
            intervals.insert(0, (start + 200 * NS, start + 300 * NS))
        data["pd"] = clock(time, intervals)
        if start_pd:
            data["pd"][time < 10 * NS] = VDD

        # Lower the mode before each low-power sleep and raise it halfway through
        low = [(line.p1_intervals[slow_at[2 * number]][0] - 1 * NS, (pd_rise + pd_fall) / 2)
               for number, (pd_rise, pd_fall) in enumerate(
                   [span for span, case in zip(intervals[-len(cases):], cases) if case[2]])]
        data["mode"] = VDD - clock(time, low)

        # Ramp the held differences asleep, and rail the tracked levels there
        h1 = np.full_like(time, 0.6)
        h2 = np.full_like(time, 0.45)
        tracked = {name: np.full_like(time, level_of(name, 1)) for name in TRACKED}
        for pd_rise, pd_fall in intervals[-len(cases):]:
            asleep = (time >= pd_rise) & (time < pd_fall)
            h1[asleep] = 0.58 + 2e4 * (time[asleep] - pd_rise)
            h2[asleep] = 0.46 - 1e4 * (time[asleep] - pd_rise)
            for level in tracked.values():
                level[asleep] = VDD
        for index, sign in signs.items():
            inside = line.within(line.p2_phase(index))
            for name, level in tracked.items():
                level[inside] = level_of(name, sign, index not in slow_at)
        for (_, offsets, _), counted_from in zip(cases, counted_at):
            for number, offset in enumerate(offsets):
                tracked["vb2"][line.within(line.p2_phase(counted_from + number))] += offset
        data.update({"h1": h1, "h2": h2, **tracked})
    data.pop(drop, None)
    write_wave(folder / "phases.txt", ("time", time), data)
    line.sleeps = intervals if anchor == "pd_fall" else []
    line.counted_at = counted_at
    return line


WAKE = ["--at", AT, "--anchor", "pd_fall", "--first", 4, "--cases", "wake"]
THREE = ["--at", AT, "--anchor", "pd_fall", "--first", 4, "--cases", "wake,p1,mode"]
HUGE = [30.0, 20.0, 10.0]
QUIET = [0.09, 0.05, 0.03, 0.01, 0.01, 0.04, 0.02, 0.03, 0.01]


def drift_span(line, case=0):
    # Expect the drift from 100 ns after sleep starts to 1 ns before release
    pd_rise, pd_fall = line.sleeps[case]
    return (pd_fall + 0.1 * NS - NS) - (pd_rise + 0.1 * NS + 100 * NS)


@pytest.mark.parametrize("errors, worst, worst_phase", [
    (HUGE + [0.09, 0.05, 0.03, 0.01, 0.01, 0.04, 0.02, 0.03, 0.01, 0.02, 0.5, 0.01], 0.5, 14),
    (HUGE + [0.6, 0.05, 0.03, 0.01, 0.01, 0.04, 0.02, 0.03, 0.01, 0.02, 0.5, 0.01], 0.6, 4),
    (HUGE + [0.09, 0.05, 0.03, 0.01, 0.01, 0.04, 0.02, 0.03, 0.01, 0.02, 0.01, 0.7], 0.7, 15),
    (HUGE + [0.09, 0.05, 0.03, 0.2, 0.01, 0.04, 0.02, 0.03, 0.01], 0.2, 7),
])
def test_wake_to_the_end(tmp_path, errors, worst, worst_phase):
    line = phases_file(tmp_path, errors)
    result = run("phases", tmp_path, *WAKE)
    assert result.returncode == 0, result.stderr
    assert result.figures["err_pct"] == pytest.approx(worst, rel=1e-3)
    assert result.figures["err_phase"] == worst_phase
    span = drift_span(line)
    assert result.figures["held1_drift_mv"] == pytest.approx(2e4 * span * 1e3, rel=2e-3)
    assert result.figures["held2_drift_mv"] == pytest.approx(1e4 * span * 1e3, rel=2e-3)
    assert "p1_err_pct" not in result.figures


@pytest.mark.parametrize("offsets, back", [
    ([9e-3, 4e-3, 2e-3, 0.9e-3, 0.5e-3, 0.2e-3] + [0.0] * 6, 4),
    ([0.5e-3, 2e-3, 1.5e-3, 0.2e-3, 0.5e-3, 0.2e-3] + [0.0] * 6, 4),
    ([-9e-3, -4e-3, -3e-3, -1.2e-3, -0.9e-3, -0.2e-3] + [0.0] * 6, 5),
    ([0.0] * 12, 1),
])
def test_recovery_found(tmp_path, offsets, back):
    # A dip inside the band before the last excursion does not count as the recovery
    line = phases_file(tmp_path, None, cases=[(HUGE + QUIET, offsets, False)])
    result = run("phases", tmp_path, *WAKE)
    assert result.returncode == 0, result.stderr
    assert result.figures["recovery_phase"] == back
    rise = line.p2_phase(line.counted_at[0] + back - 1)[0]
    expected = (rise + AT - (line.sleeps[0][1] + 0.1 * NS)) * 1e6
    assert result.figures["recovery_us"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("offsets", [
    [9e-3] * 11 + [1.1e-3],
    [9e-3] * 10 + [0.5e-3, 0.2e-3],
    [0.0] * 6 + [2e-3] + [0.0] * 4 + [-1.5e-3],
])
def test_recovery_not_found(tmp_path, offsets):
    # A recovery must hold for three phases before the case ends
    phases_file(tmp_path, None, cases=[(HUGE + QUIET, offsets, False)])
    result = run("phases", tmp_path, *WAKE)
    assert result.returncode != 0
    assert "not back within 1 mV" in result.stderr
    assert result.figures == {}


def test_three_cases(tmp_path):
    # The mode case compares with the fast-mode levels before its low-power cycles
    cases = [(HUGE + QUIET, [3e-3, 2e-3] + [0.0] * 10, False),
             (HUGE + QUIET[:-1] + [0.4], [0.0] * 12, False),
             (HUGE + [0.3] + QUIET[1:], [5e-3] * 5 + [0.0] * 7, True)]
    line = phases_file(tmp_path, None, cases=cases)
    result = run("phases", tmp_path, *THREE)
    assert result.returncode == 0, result.stderr
    expected = {"err_pct": 0.09, "err_phase": 4, "recovery_phase": 3,
                "p1_err_pct": 0.4, "p1_err_phase": 12, "p1_recovery_phase": 1,
                "mode_err_pct": 0.3, "mode_err_phase": 4, "mode_recovery_phase": 6}
    for name, value in expected.items():
        assert result.figures[name] == pytest.approx(value, rel=1e-3), name
    for case, prefix in enumerate(["", "p1_", "mode_"]):
        span = drift_span(line, case)
        assert result.figures[f"{prefix}held1_drift_mv"] == pytest.approx(2e4 * span * 1e3, rel=2e-3)


def test_three_cases_worst_last(tmp_path):
    # Unequal errors the other way round give each case its own worst
    cases = [(HUGE + [0.3] + QUIET[1:], [0.0] * 12, False),
             (HUGE + QUIET, [0.0] * 12, False),
             (HUGE + QUIET[:-1] + [0.8], [0.0] * 12, True)]
    phases_file(tmp_path, None, cases=cases)
    result = run("phases", tmp_path, *THREE)
    assert result.returncode == 0, result.stderr
    assert result.figures["err_pct"] == pytest.approx(0.3, rel=1e-3)
    assert result.figures["p1_err_pct"] == pytest.approx(0.09, rel=1e-3)
    assert result.figures["mode_err_pct"] == pytest.approx(0.8, rel=1e-3)
    assert result.figures["mode_err_phase"] == 12


def test_one_case_misses(tmp_path):
    # A case that does not recover fails the run, whatever the others read
    cases = [(HUGE + QUIET, [0.0] * 12, False),
             (HUGE + QUIET, [0.0] * 10 + [1.5e-3, 1.5e-3], False),
             (HUGE + QUIET, [0.0] * 12, True)]
    phases_file(tmp_path, None, cases=cases)
    result = run("phases", tmp_path, *THREE)
    assert result.returncode != 0
    assert "p1: not back" in result.stderr
    assert result.figures == {}


@pytest.mark.parametrize("names", ["wake,p1", "wake,p1,mode,more", "wake,wake,mode", "wake,p-1,mode"])
def test_case_names_must_match_the_sleeps(tmp_path, names):
    phases_file(tmp_path, None, cases=[(HUGE + QUIET, [0.0] * 9, False)] * 3)
    result = run("phases", tmp_path, "--at", AT, "--anchor", "pd_fall", "--first", 4, "--cases", names)
    assert result.returncode != 0
    assert result.figures == {}


@pytest.mark.parametrize("args", [["--anchor", "pd_fall"], ["--anchor", "start", "--cases", "wake"]])
def test_cases_only_after_a_sleep(tmp_path, args):
    phases_file(tmp_path, HUGE + QUIET)
    assert run("phases", tmp_path, "--at", AT, "--first", 4, *args).returncode != 0


@pytest.mark.parametrize("refs_first", [True, False])
def test_start_anchor(tmp_path, refs_first):
    errors = [50.0] * 19 + [0.02, 0.07, 0.01, 0.03]
    phases_file(tmp_path, errors, anchor="start", refs_first=refs_first)
    result = run("phases", tmp_path, "--at", AT, "--anchor", "start", "--first", 20)
    assert result.returncode == 0, result.stderr
    assert result.figures["err_pct"] == pytest.approx(0.07, rel=1e-3)
    assert result.figures["err_phase"] == 21
    assert "held1_drift_mv" not in result.figures
    assert "recovery_phase" not in result.figures


def test_start_anchor_without_tracked_levels(tmp_path):
    # Start-up files carry no pd, mode or tracked levels
    errors = [50.0] * 19 + [0.02, 0.01, 0.03]
    phases_file(tmp_path, errors, anchor="start")
    result = run("phases", tmp_path, "--at", AT, "--anchor", "start", "--first", 20)
    assert result.returncode == 0, result.stderr
    assert result.figures["err_phase"] == 22


def test_reference_sign_missing(tmp_path):
    phases_file(tmp_path, HUGE + QUIET, refs=(POSITIVE,))
    assert run("phases", tmp_path, *WAKE).returncode != 0


@pytest.mark.parametrize("column", ["h2", "pd", "vid", "mode", "ctl1", "ctl2", "vb1", "vb2"])
def test_missing_column(tmp_path, column):
    phases_file(tmp_path, HUGE + QUIET, drop=column)
    result = run("phases", tmp_path, *WAKE)
    assert result.returncode != 0
    assert result.figures == {}


def test_nan_in_file(tmp_path):
    phases_file(tmp_path, HUGE + QUIET)
    path = tmp_path / "phases.txt"
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[1] = "nan"
    lines[200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run("phases", tmp_path, *WAKE).returncode != 0


def test_first_past_the_end(tmp_path):
    phases_file(tmp_path, HUGE + [0.01] * 3)
    result = run("phases", tmp_path, "--at", AT, "--anchor", "pd_fall", "--first", 7, "--cases", "wake")
    assert result.returncode != 0
    assert result.figures == {}


@pytest.mark.parametrize("errors, worst, worst_phase", [
    (HUGE + [0.09, 0.05, 0.3, 0.01, 0.01, 0.04, 0.02, 0.03, 0.01], 0.3, 6),
    (HUGE + [0.09, 0.05, 0.03, 0.01, 0.01, 0.04, 0.02, 0.03, 0.4], 0.4, 12),
])
def test_start_in_power_down(tmp_path, errors, worst, worst_phase):
    # The release from the start must not be taken for the end of the sleep
    line = phases_file(tmp_path, errors, start_pd=True)
    result = run("phases", tmp_path, *WAKE)
    assert result.returncode == 0, result.stderr
    assert result.figures["err_pct"] == pytest.approx(worst, rel=1e-3)
    assert result.figures["err_phase"] == worst_phase
    assert result.figures["held1_drift_mv"] == pytest.approx(2e4 * drift_span(line) * 1e3, rel=2e-3)


def test_start_in_power_down_without_sleep(tmp_path):
    phases_file(tmp_path, HUGE + QUIET, start_pd=True)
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
    result = run("phases", tmp_path, *WAKE)
    assert result.returncode != 0
    assert result.figures == {}


@pytest.mark.parametrize("start_pd", [False, True])
def test_two_sleeps(tmp_path, start_pd):
    phases_file(tmp_path, HUGE + QUIET, start_pd=start_pd, sleeps=2)
    result = run("phases", tmp_path, *WAKE)
    assert result.returncode != 0
    assert result.figures == {}
