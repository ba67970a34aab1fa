import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


def _run_ngspice(deck_text, folder, name="deck.sp"):
    # a missing simulator is a broken setup, not a reason to skip
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", name],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=60,
    )
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {name}:\n{result.stdout}\n{result.stderr}")
    (folder / Path(name).with_suffix(".log")).write_text(result.stdout)
    return folder


@pytest.fixture(scope="session")
def run_ngspice():
    return _run_ngspice


def _write_s2p(path, frequencies, parameters):
    # same layout as ngspice wrs2p: columns S11 S21 S12 S22, real and imaginary parts
    lines = [
        "!2-port S-parameter file",
        "# Hz S RI R 50",
        "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22",
    ]
    for frequency, s in zip(frequencies, np.asarray(parameters, dtype=complex)):
        values = [frequency]
        for entry in (s[0, 0], s[1, 0], s[0, 1], s[1, 1]):
            values += [entry.real, entry.imag]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


@pytest.fixture(scope="session")
def write_s2p():
    return _write_s2p


def _run_post(script, folder):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / script)],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True,
        text=True,
        timeout=60,
    )


@pytest.fixture(scope="session")
def run_post():
    return _run_post


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, f"line {line!r} is not 'name = number'"
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="session")
def read_figures():
    return parse_figures
