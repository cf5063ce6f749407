# Tests of the finger merge

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "merge")
SCALES = {"u": 1e-6, "p": 1e-12}


def merge(case, tmp_path):
    output = os.path.join(tmp_path, "merged.spice")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "merge_fingers.py"),
                             os.path.join(CASES, case), output,
                             "--schematic", os.path.join(CASES, "schematic.spice")],
                            capture_output=True, text=True)
    print(case, result.returncode, result.stdout, result.stderr)
    return result, output


def value(text):
    return float(text[:-1]) * SCALES[text[-1]] if text[-1] in SCALES else float(text)


def devices(output):
    found = []
    with open(output) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].startswith("XM"):
                parameters = {key: value(number) for key, number in
                              (field.split("=") for field in fields[6:])}
                found.append((fields[1:6], parameters))
    return found


def test_two_fingers_merge(tmp_path):
    result, output = merge("two_fingers.spice", tmp_path)
    assert result.returncode == 0
    [(nodes, parameters)] = devices(output)
    assert nodes == ["outp", "inp", "tail", "vdd", "sg13_lv_pmos"]
    assert parameters["w"] == pytest.approx(4e-6)
    assert parameters["l"] == pytest.approx(0.2e-6)
    assert parameters["ng"] == 2
    assert parameters["ad"] == pytest.approx(0.78e-12)
    assert parameters["as"] == pytest.approx(1.1e-12)
    assert parameters["pd"] == pytest.approx(4.78e-6)
    assert parameters["ps"] == pytest.approx(6.2e-6)


def test_ports_follow_the_schematic(tmp_path):
    result, output = merge("two_fingers.spice", tmp_path)
    assert result.returncode == 0
    with open(output) as handle:
        header = [line for line in handle if line.startswith(".subckt")]
    assert header == [".subckt pair inp inn outp outn tail vdd vss\n"]


def test_swapped_fingers_merge(tmp_path):
    result, output = merge("swapped.spice", tmp_path)
    assert result.returncode == 0
    [(nodes, parameters)] = devices(output)
    assert nodes[:3] == ["outp", "inp", "tail"]
    assert parameters["w"] == pytest.approx(4e-6)
    assert parameters["ng"] == 2

    # The second finger's drain sits on tail, so its area adds to the source side
    assert parameters["ad"] == pytest.approx(0.78e-12)
    assert parameters["as"] == pytest.approx(1.1e-12)
    assert parameters["pd"] == pytest.approx(4.78e-6)
    assert parameters["ps"] == pytest.approx(6.2e-6)


def test_other_length_net_bulk_or_model_stay_apart(tmp_path):
    result, output = merge("apart.spice", tmp_path)
    assert result.returncode == 0
    found = devices(output)
    assert len(found) == 6
    assert all(parameters["ng"] == 1 and parameters["w"] == pytest.approx(2e-6) for _, parameters in found)
    assert sorted(parameters["l"] for _, parameters in found) == pytest.approx([0.2e-6] * 5 + [0.3e-6])


def test_capacitors_kept(tmp_path):
    result, output = merge("capacitors.spice", tmp_path)
    assert result.returncode == 0
    with open(output) as handle:
        lines = [line.split() for line in handle]
    wiring = {(fields[1], fields[2]): float(fields[3]) for fields in lines if fields and fields[0].startswith("C")}
    assert wiring == pytest.approx({("outp", "vss"): 1.5e-15, ("outn", "vss"): 2.5e-15, ("inp", "inn"): 0.0,
                                    ("tail", "vdd"): 12.25e-18})
    mim = [fields for fields in lines if fields and fields[0].startswith("XC")]
    assert [fields[1:] for fields in mim] == [["outp", "outn", "cap_cmim", "l=18u", "w=18u"]]
    assert len(devices(output)) == 1


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "four nodes"),
    ("bad_value.spice", "is not a number"),
    ("unknown_line.spice", "line not understood"),
    ("wrong_ports.spice", "differ from the schematic"),
    ("missing.spice", "file not found"),
])
def test_unreadable_input_fails(tmp_path, case, message):
    result, output = merge(case, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not os.path.exists(output)
