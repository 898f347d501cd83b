import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


class Result:
    def __init__(self, completed):
        self.code = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr
        self.figures = {}
        for line in completed.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                self.figures[name.strip()] = float(value)

    def failed(self):
        """Non-zero exit, a message on stderr and no figure at all."""
        return self.code != 0 and self.stdout.strip() == "" and self.stderr.strip() != ""


def run(script, folder=None, environment=None, cwd=None):
    command = [sys.executable, str(ROOT / "benches" / f"{script}.py")]
    if folder is not None:
        command.append(str(folder))
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["OPENBLAS_NUM_THREADS"] = "1"
    env.update(environment or {})
    completed = subprocess.run(command, capture_output=True, text=True, cwd=cwd or ROOT, env=env)
    return Result(completed)


def uneven_time(stop, step, seed=1):
    """Adaptive-looking time axis from 0 to stop, steps between 0.3 and 1.7 times step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


def write_wave(path, columns):
    """Write columns (time first) as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as file:
        file.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in data:
            file.write("".join(f"{value: .8e}  " for value in row) + "\n")


def garble(path, line=5, text="1.0e-06  0.3x1  0.2"):
    lines = Path(path).read_text().splitlines()
    lines[line] = text
    Path(path).write_text("\n".join(lines) + "\n")


def drop_column(path, name):
    lines = [line.split() for line in Path(path).read_text().splitlines()]
    index = lines[0].index(name)
    Path(path).write_text("\n".join(" ".join(fields[:index] + fields[index + 1:])
                                    for fields in lines) + "\n")


@pytest.fixture
def waves():
    return SimpleNamespace(run=run, uneven_time=uneven_time, write=write_wave,
                           garble=garble, drop_column=drop_column)
