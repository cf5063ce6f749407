# Model runs

import os
import re
import subprocess

from meas.wavefile import MeasError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "ophab_model")
PHASE = re.compile(r"phase (\d+) rise_s (\S+) end_vo (\S+)")


def phases(text):
    # Read the model's phase lines, which must count up from one
    found = []
    for line in text.splitlines():
        if not line.startswith("phase"):
            continue
        match = PHASE.fullmatch(line.strip())
        if not match:
            raise MeasError(f"model printed a garbled phase line: '{line}'")
        try:
            number, rise, value = int(match.group(1)), float(match.group(2)), float(match.group(3))
        except ValueError:
            raise MeasError(f"model printed a garbled phase line: '{line}'") from None
        if number != len(found) + 1:
            raise MeasError(f"model printed phase {number} where phase {len(found) + 1} was due")
        if value != value or abs(value) == float("inf"):
            raise MeasError(f"model output of phase {number} is {value}")
        found.append((rise, value))
    return found


def run(params, table, model=MODEL, out=None):
    if not os.path.isfile(model):
        raise MeasError(f"model binary {model} not found (make model)")
    command = [model, f"+params={params}", f"+stim={table}"] + ([f"+out={out}"] if out else [])
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasError(f"model failed: {result.stderr.strip() or result.returncode}")
    return phases(result.stdout)


def parameter(path, name):
    # Read one entry of a parameter file for the printout or the warm-up; the model checks the rest
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split("#")[0].split()
                if len(fields) == 2 and fields[0] == name:
                    return fields[1]
    except OSError as error:
        raise MeasError(f"{path}: {error}") from None
    raise MeasError(f"{path}: {name} is missing")


def number(path, name):
    text = parameter(path, name)
    try:
        return float(text)
    except ValueError:
        raise MeasError(f"{path}: {name} '{text}' is not a number") from None
