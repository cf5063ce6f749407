# Real-number model tests

import math
import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "ophab_model")
EXAMPLE = os.path.join(ROOT, "tests", "cases", "model", "params_example.txt")
NS = 1e-9


@pytest.fixture(scope="module", autouse=True)
def built():
    print("test_model: make model")
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)


def params(tmp_path, drop=None, extra=(), **changes):
    # Copy the example, changing, dropping or adding lines
    lines = []
    with open(EXAMPLE) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == drop:
                continue
            if fields and fields[0] in changes:
                line = f"{fields[0]} {changes[fields[0]]}\n"
            lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("".join(lines) + "".join(line + "\n" for line in extra))
    return path


def stimulus(tmp_path, rows, name="case.tbl"):
    path = tmp_path / name
    path.write_text("# time_s p1 p2 mode pd vid\n" + "".join(" ".join(map(str, row)) + "\n" for row in rows))
    return path


def run(tmp_path, params_path, stim_path, check=True):
    out = tmp_path / "vo.txt"
    result = subprocess.run([MODEL, f"+params={params_path}", f"+stim={stim_path}", f"+out={out}"],
                            capture_output=True, text=True)
    if check:
        assert result.returncode == 0, result.stderr
        data = np.loadtxt(out, skiprows=1)
        result.time, result.vo = data[:, 0], data[:, 1]
        result.phases = [(float(line.split()[3]), float(line.split()[5]))
                         for line in result.stdout.splitlines() if line.startswith("phase ")]
    return result


def one_phase(vid, mode=1, amplify=1000 * NS):
    # Reset and track 48 ns, then amplify
    return [(0, 1, 0, mode, 0, vid), (48.1 * NS, 0, 0, mode, 0, vid), (50.1 * NS, 0, 1, mode, 0, vid),
            (50.1 * NS + amplify, 0, 0, mode, 0, vid), (52.1 * NS + amplify, 0, 0, mode, 0, vid)]


def settled(vs, beta, ginv, gain=2.0):
    # Solve vo = gain*vs / (1 + 1/(beta*A(vo))) by iteration
    vo = gain * vs
    for _ in range(100):
        vo = gain * vs / (1 + (ginv[0] + ginv[1] * vo + ginv[2] * vo * vo) / beta)
    return vo


def test_linear_settling(tmp_path):
    # With slew and p2 out of the way the loop is one pole at beta*gbw
    path = params(tmp_path, slew_fast="1e15", p2_fast="1e13", ginv0_fast="0", ginv2_fast="0")
    result = run(tmp_path, path, stimulus(tmp_path, one_phase(0.1, amplify=100 * NS)))
    final = 0.2
    tau = 1 / (2 * math.pi * 0.3 * 200e6)
    for since in (tau, 4 * tau):
        vo = np.interp(50.1 * NS + since, result.time, result.vo)
        assert (final - vo) / final == pytest.approx(math.exp(-since / tau), rel=0.03)


@pytest.mark.parametrize("vid", [0.2, -0.2, 0.05])
@pytest.mark.parametrize("mode", [1, 0])
def test_settled_gain(tmp_path, vid, mode):
    # The low-power set differs, so a swapped mode or a sign slip in ginv1 shows
    path = params(tmp_path, ginv1_fast="2e-3", ginv0_lp="2e-3", ginv1_lp="-3e-3", ginv2_lp="4e-3")
    ginv = (5e-4, 2e-3, 1e-3) if mode else (2e-3, -3e-3, 4e-3)
    result = run(tmp_path, path, stimulus(tmp_path, one_phase(vid, mode)))
    assert len(result.phases) == 1
    assert result.phases[0][1] == pytest.approx(settled(vid, 0.3, ginv), rel=1e-6)


def test_offset_added_to_sample(tmp_path):
    result = run(tmp_path, params(tmp_path, vos="2e-3"), stimulus(tmp_path, one_phase(0.1)))
    assert result.phases[0][1] == pytest.approx(settled(0.102, 0.3, (5e-4, 0, 1e-3)), rel=1e-6)


def test_slew_limit(tmp_path):
    # A 0.5 V step at 2e7 V/s takes 25 ns at the limit, plus the lag of the second pole
    path = params(tmp_path, slew_fast="2e7")
    result = run(tmp_path, path, stimulus(tmp_path, one_phase(0.25, amplify=100 * NS)))
    rate = np.diff(result.vo) / np.diff(result.time)
    assert rate.max() == pytest.approx(2e7, rel=0.01)
    assert np.interp(50.1 * NS + 20 * NS, result.time, result.vo) == pytest.approx(0.4 - 2e7 / (2 * math.pi * 140e6),
                                                                                   rel=0.01)
    assert np.interp(50.1 * NS + 40 * NS, result.time, result.vo) == pytest.approx(0.5, rel=0.01)


def test_mode_taken_at_p1(tmp_path):
    # Low power asked mid-phase takes effect only after the next p1 rises
    path = params(tmp_path, ginv0_lp="1e-2")
    rows = [(0, 1, 0, 1, 0, 0.1), (48.1 * NS, 0, 0, 1, 0, 0.1), (50.1 * NS, 0, 1, 1, 0, 0.1),
            (60 * NS, 0, 1, 0, 0, 0.1), (98.1 * NS, 0, 0, 0, 0, 0.1), (100.1 * NS, 1, 0, 0, 0, 0.1),
            (148.1 * NS, 0, 0, 0, 0, 0.1), (150.1 * NS, 0, 1, 0, 0, 0.1), (1150.1 * NS, 0, 0, 0, 0, 0.1),
            (1152.1 * NS, 0, 0, 0, 0, 0.1)]
    result = run(tmp_path, path, stimulus(tmp_path, rows))
    assert result.phases[0][1] == pytest.approx(settled(0.1, 0.3, (5e-4, 0, 1e-3)), rel=1e-5)
    assert result.phases[1][1] == pytest.approx(settled(0.1, 0.3, (1e-2, 0, 1e-3)), rel=1e-6)


def test_power_down_and_wake(tmp_path):
    # Asleep through two cycles, then one long phase from 342 ns that the OTA joins at 450.1 ns
    rows = [(0, 0, 0, 1, 1, 0.2)]
    for start in (0, 100 * NS, 200 * NS):
        rows += [(start + 0.1 * NS, 1, 0, 1, 1, 0.2), (start + 48.1 * NS, 0, 0, 1, 1, 0.2),
                 (start + 50.1 * NS, 0, 1, 1, 1, 0.2), (start + 98.1 * NS, 0, 0, 1, 1, 0.2)]
    rows += [(300.1 * NS, 1, 0, 1, 0, 0.2), (340.1 * NS, 0, 0, 1, 0, 0.2), (342.1 * NS, 0, 1, 1, 0, 0.2),
             (598.1 * NS, 0, 0, 1, 0, 0.2), (600.1 * NS, 0, 0, 1, 0, 0.2)]
    result = run(tmp_path, params(tmp_path), stimulus(tmp_path, rows))
    assert [value for _, value in result.phases[:3]] == [0.0, 0.0, 0.0]
    asleep = result.time < 450.1 * NS - 20e-12
    assert np.all(result.vo[asleep] == 0.0)
    assert np.interp(452 * NS, result.time, result.vo) > 1e-3
    assert result.phases[3][1] == pytest.approx(settled(0.2, 0.3, (5e-4, 0, 1e-3)), rel=1e-6)


def test_bench_table_runs(tmp_path):
    # The settle_fast table gives eight phases, the held two settled to full scale
    table = os.path.join(ROOT, "benches", "stim", "settle_fast.tbl")
    result = run(tmp_path, EXAMPLE, table)
    assert len(result.phases) == 8
    assert result.phases[6][1] == pytest.approx(settled(0.25, 0.3, (5e-4, 0, 1e-3)), rel=1e-6)
    assert result.phases[7][1] == pytest.approx(settled(-0.25, 0.3, (5e-4, 0, 1e-3)), rel=1e-6)


@pytest.mark.parametrize("drop, extra, changes, message", [
    ("gbw_fast", (), {}, "gbw_fast is missing"),
    (None, ("vos 0",), {}, "vos repeats"),
    (None, ("gain 2",), {}, "unknown parameter gain"),
    (None, (), {"slew_lp": "fast"}, "not a finite number"),
    (None, (), {"cf": "0"}, "cf must be above zero"),
    (None, ("t_wake",), {}, "expected 'name value'"),
    (None, (), {"p2_fast": "nan"}, "not a finite number"),
])
def test_bad_parameters_fail(tmp_path, drop, extra, changes, message):
    path = params(tmp_path, drop=drop, extra=extra, **changes)
    result = run(tmp_path, path, stimulus(tmp_path, one_phase(0.1)), check=False)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("rows, message", [
    ([(0, 1, 0, 1, 0, 0.1), (48e-9, 0, 0, 1, 0)], "expected 'time_s p1 p2 mode pd vid'"),
    ([(0, 1, 0, 1, 0, 0.1), (48e-9, 0, 2, 1, 0, 0.1)], "p2 is '2'"),
    ([(0, 1, 0, 1, 0, 0.1), (48e-9, 0, 0, 1, 0, 0.1), (40e-9, 0, 0, 1, 0, 0.1)], "does not follow"),
    ([(1e-9, 1, 0, 1, 0, 0.1), (48e-9, 0, 0, 1, 0, 0.1)], "first row must be at time 0"),
])
def test_bad_stimulus_fails(tmp_path, rows, message):
    result = run(tmp_path, EXAMPLE, stimulus(tmp_path, rows), check=False)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_files_fail(tmp_path):
    result = run(tmp_path, tmp_path / "none.txt", stimulus(tmp_path, one_phase(0.1)), check=False)
    assert result.returncode != 0 and "cannot be read" in result.stderr


def test_clock_delay_holds_the_output_until_the_OTA_starts(tmp_path):
    # The output stays at its reset value for t_clock after p2 rises, then moves
    early = run(tmp_path, params(tmp_path), stimulus(tmp_path, one_phase(0.25)))
    late = run(tmp_path, params(tmp_path, t_clock="2e-9"), stimulus(tmp_path, one_phase(0.25)))
    start = 50.1 * NS
    at = lambda result, t: float(np.interp(start + t, result.time, result.vo))
    assert at(late, 1.9 * NS) == 0.0
    assert at(late, 2.5 * NS) > 0.0
    assert at(early, 1.0 * NS) > 0.0
    # Once slewing, the late output is the early one 2 ns later
    assert at(late, 6 * NS) == pytest.approx(at(early, 4 * NS), rel=0.02)


def test_characterisation_recovers_a_clock_delay(tmp_path):
    # Fit the model to its own output with a known delay on a short stage-like table
    from meas import characterise
    from meas.clocks import phases
    from meas.wavefile import MeasError

    rows = [(0, 0, 0, 1, 1, 0), (198.1 * NS, 0, 0, 1, 0, 0)]
    for index in range(4):
        start = 200 * NS + index * 100 * NS
        level = 0.25 if index % 2 == 0 else -0.25
        rows += [(start + 0.1 * NS, 1, 0, 1, 0, level), (start + 48.1 * NS, 0, 0, 1, 0, level),
                 (start + 50.1 * NS, 0, 1, 1, 0, level), (start + 98.1 * NS, 0, 0, 1, 0, level)]
    table = stimulus(tmp_path, rows, "stage.tbl")
    truth = run(tmp_path, params(tmp_path, t_clock="1.2e-9", t_wake="0"), table)
    p2 = np.zeros_like(truth.time)
    for start in [200 * NS + index * 100 * NS for index in range(4)]:
        p2[(truth.time >= start + 50.1 * NS) & (truth.time < start + 98.1 * NS)] = 1.0
    pairs = phases(truth.time, p2, "p2")
    values = {}
    with open(params(tmp_path, t_wake="0")) as handle:
        for line in handle:
            fields = line.split("#")[0].split()
            if len(fields) == 2:
                values[fields[0]] = fields[1] if fields[0] == "corner" else float(fields[1])
    delay, residual = characterise.clock_delay(str(tmp_path / "fit.txt"), values, table, truth.time, truth.vo,
                                               pairs, range(1, 4), MODEL)
    assert delay == pytest.approx(1.2e-9, abs=1e-12)
    assert residual < 1e-6

    # A stage that slews as early as the model fits at zero, and one later than the grid fails
    early = run(tmp_path, params(tmp_path, t_clock="0", t_wake="0"), table)
    delay, _ = characterise.clock_delay(str(tmp_path / "fit.txt"), values, table, early.time, early.vo,
                                        pairs, range(1, 4), MODEL)
    assert delay == 0.0
    late = run(tmp_path, params(tmp_path, t_clock="4e-9", t_wake="0"), table)
    with pytest.raises(MeasError):
        characterise.clock_delay(str(tmp_path / "fit.txt"), values, table, late.time, late.vo,
                                 pairs, range(1, 4), MODEL)
