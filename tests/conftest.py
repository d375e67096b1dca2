import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)


@pytest.fixture
def script(tmp_path):
    """Runs a measurement module as the bench post does and returns (exit code, stdout, stderr)."""
    def run(module, *arguments):
        result = subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                                cwd=ROOT, capture_output=True, text=True)
        return result.returncode, result.stdout, result.stderr
    return run


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values
