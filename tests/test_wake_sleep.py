# Tests of the long-sleep record's stimulus, deck and result reading

import os
import shutil
import sys
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import wake_sleep  # noqa: E402

LINE = ("wake_sleep ff_hot: err_pct=0.0168, err_phase=5, recovery_phase=21, recovery_us=2.04, "
        "held1_drift_mv=9.07, held2_drift_mv=128.2")


def test_deck_stops_with_its_stimulus(tmp_path):
    end = wake_sleep.write_stimulus(str(tmp_path / "wake_sleep.inc"))
    wake_sleep.check_deck(end)
    text = (tmp_path / "wake_sleep.inc").read_text()
    assert f"ends at {end * 1e9:.1f} ns" in text


def test_deck_short_of_its_stimulus_fails(tmp_path):
    end = wake_sleep.write_stimulus(str(tmp_path / "wake_sleep.inc"))
    deck = tmp_path / "wake_sleep.sp"
    shutil.copy(wake_sleep.DECK, deck)
    deck.write_text(deck.read_text().replace(f"{end * 1e9:.0f}n", f"{end * 1e9 - 1200:.0f}n"))
    with pytest.raises(wake_sleep.RecordError):
        wake_sleep.check_deck(end, str(deck))


def test_one_sleep_and_its_window():
    # One 50 us sleep, then the window of phases after release
    seq, _ = wake_sleep.stimgen.wake((wake_sleep.WINDOW,), length=wake_sleep.SLEEP)
    levels = [value for _, value in seq.pd]
    assert levels.count(1) == 4
    pd_fall = seq.pd[-1][0]
    assert 50e-6 < pd_fall - seq.pd[-3][0] < 50.2e-6
    p2_rises = [time for (time, value), (_, before) in zip(seq.p2[1:], seq.p2) if value and not before]
    assert len([time for time in p2_rises if time > pd_fall]) == wake_sleep.WINDOW


def test_post_judges_every_phase_to_the_recovery():
    with open(os.path.join(ROOT, "signoff", "ophab.toml"), "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    post = benches[wake_sleep.BENCH]["post"].split()
    assert "--last" not in post
    assert post[post.index("--cases") + 1] == "wake"


def test_parse():
    values = wake_sleep.parse(f"signoff sim\n{LINE}\n", 0)
    assert values["recovery_phase"] == 21
    assert values["recovery_us"] == pytest.approx(2.04)
    assert values["held2_drift_mv"] == pytest.approx(128.2)
    report = wake_sleep.report(values, "signoff sim", "commit 0000000")
    assert "| recovery phase | 21 |" in report
    assert "meets" in report


@pytest.mark.parametrize("output, code", [
    (LINE, 1),
    (LINE.replace(", recovery_phase=21", ""), 0),
    (LINE.replace("wake_sleep ff_hot", "wake_sleep tt"), 0),
    (LINE.replace("recovery_us=2.04", "recovery_us=failed"), 0),
    ("", 0),
])
def test_parse_refuses(output, code):
    with pytest.raises(wake_sleep.RecordError):
        wake_sleep.parse(output, code)
