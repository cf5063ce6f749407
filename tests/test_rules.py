# Tests of the latch-up and wide-metal rule check

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import rule_cases  # noqa: E402
import rules  # noqa: E402

TABLE = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                     "sg13g2.lyp")

METAL1 = rules.rule_name("Metal1", 0.3, 1.0, 0.22)
METAL3_WIDE = rules.rule_name("Metal3", 10.0, 10.0, 0.6)
TOPMETAL2 = rules.rule_name("TopMetal2", 5.0, 50.0, 5.0)


def run(*arguments):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "rules.py"), *arguments],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    counts = {}
    for line in result.stdout.splitlines():
        match = re.match(r".*?: (.+): (\d+) violations$", line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    return result.returncode, counts, result.stdout + result.stderr


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    layers = rules.kit_layers(TABLE)
    return {name: rule_cases.write_case(name, str(folder), layers) for name in rule_cases.CASES}


@pytest.mark.parametrize("name", ["latchup_pass", "metal1_pass", "metal3_pass", "topmetal2_pass"])
def test_pass(cases, name):
    status, counts, _ = run(cases[name])
    assert status == 0
    assert len(counts) == 1 + len(rules.WIDE_SPACING)
    assert sum(counts.values()) == 0


@pytest.mark.parametrize("name, rule, count", [
    ("latchup_fail", "LU.b", 2),
    ("metal1_fail", METAL1, 2),
    ("metal3_fail", METAL3_WIDE, 1),
    ("topmetal2_fail", TOPMETAL2, 1),
])
def test_fail(cases, name, rule, count):
    status, counts, _ = run(cases[name])
    assert status == 1
    assert counts[rule] == count
    assert sum(counts.values()) == count


def test_latchup_reports_the_far_part(cases):
    _, _, output = run(cases["latchup_fail"])
    assert "(21.000, 0.000) to (22.000, 1.000)" in output
    assert "(-21.000, 0.000) to (-20.000, 1.000)" in output


def test_pass_and_fail_together(cases):
    status, counts, _ = run(cases["metal1_pass"], cases["metal3_fail"])
    assert status == 1
    assert counts[METAL3_WIDE] == 1


def test_missing_file(tmp_path):
    status, _, output = run(str(tmp_path / "absent.gds"))
    assert status == 2
    assert "no such file" in output


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    status, _, output = run(str(path))
    assert status == 2
    assert "unreadable" in output


def test_no_active(cases):
    status, _, output = run(cases["no_active"])
    assert status == 2
    assert "Activ" in output


def test_layer_missing_from_table(cases, tmp_path):
    table = tmp_path / "partial.lyp"
    text = open(TABLE).read().replace("<name>TopMetal2.drawing</name>", "<name>TopMetal2.other</name>")
    table.write_text(text)
    status, _, output = run("--layers", str(table), cases["metal1_pass"])
    assert status == 2
    assert "TopMetal2" in output
