import os
import pathlib
import subprocess
import sys

import pytest

from kusxo import kit

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """Run a deck of tests/cases once a session and return its folder."""
    folders = {}

    def run(case):
        if case not in folders:
            folder = tmp_path_factory.mktemp(case)
            kit.run((CASES / f"{case}.sp").read_text(), folder)
            folders[case] = folder
        return folders[case]

    return run


@pytest.fixture(scope="session")
def cli():
    """Run python3 -m module and return its exit code, figures and stderr."""
    return run_cli


def run_cli(module, *args, env=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **(env or {}))
    proc = subprocess.run(
        [sys.executable, "-m", module, *map(str, args)],
        capture_output=True, text=True, env=environment, cwd=ROOT,
    )
    figures = []
    for line in proc.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        figures.append((name, float(value)))
    return proc.returncode, figures, proc.stderr
