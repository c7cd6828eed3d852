import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run(deck, folder, cwd=ROOT):
    """Exit status and output of ngspice in batch mode on deck, written into folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = folder / "top.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=cwd, capture_output=True,
                            text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def bisection(trip, steps, low, high):
    """Midpoints tried by an ideal bisection of [low, high], and its last interval."""
    tried = []
    for _ in range(steps):
        middle = (low + high) / 2
        tried.append(middle)
        if middle > trip:
            high = middle
        else:
            low = middle
    return tried, low, high


def found(output):
    """Threshold and trial count that a search printed."""
    threshold = re.search(r"^threshold = (\S+)$", output, re.M)
    trials = re.search(r"^trials = (\S+)$", output, re.M)
    assert threshold and trials, output[-2000:]
    return float(threshold.group(1)), int(float(trials.group(1)))
