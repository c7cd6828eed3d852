import math
import re
import tomllib
from pathlib import Path

import pytest

from tests.ngspice_deck import run

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests/cases/noise_stand_in.sp"

# the bench's band
START = 50
STOP = 5e9
# 10 kOhm at 27 C over the band, sqrt(4 k T R (STOP - START)), in uV
INPUT_NOISE_UV = math.sqrt(4 * 1.380649e-23 * 300.15 * 10e3 * (STOP - START)) * 1e6


def measure(folder, mid=0.9, imbalance=0.0, ladder_noisy=1, start=START, stop=STOP,
            circuit=None):
    circuit = circuit if circuit is not None else STAND_IN.read_text()
    deck = (f"* noise measure test\n"
            f".param mid={mid} imbalance={imbalance} ladder_noisy={ladder_noisy}\n"
            f"{circuit}\n"
            f".control\nlet noise_start = {start}\nlet noise_stop = {stop}\n"
            f".include benches/noise_measure.inc\nquit 0\n.endc\n.end\n")
    return run(deck, folder)


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(found) == 1, output[-2000:]
    return float(found[0])


def test_known_input_noise_and_ladder(tmp_path):
    status, output = measure(tmp_path)
    assert status == 0, output[-2000:]
    # The amplifier's gain of 2 is divided out: its output noise would read twice this.
    assert figure(output, "noise_estimate_uv") == pytest.approx(INPUT_NOISE_UV, rel=0.01)
    assert figure(output, "ladder_noise_ratio") == pytest.approx(1.0, abs=0.01)
    assert "an estimate from .noise" in output


def test_band_is_the_one_given(tmp_path):
    status, output = measure(tmp_path, stop=STOP / 100)
    assert status == 0, output[-2000:]
    assert figure(output, "noise_estimate_uv") == pytest.approx(INPUT_NOISE_UV / 10, rel=0.01)


def test_band_off_the_sweep_grid_fails(tmp_path):
    # 20 points a decade from 50 Hz stop at 4.47 GHz below 4.9 GHz
    status, output = measure(tmp_path, stop=4.9e9)
    assert status != 0
    assert "not the band asked for" in output


def test_silent_ladder_fails(tmp_path):
    status, output = measure(tmp_path, ladder_noisy=0)
    assert status != 0
    assert "ladder" in output


def test_unbalanced_outputs_fail(tmp_path):
    status, output = measure(tmp_path, imbalance=1e-3)
    assert status != 0
    assert "not balanced" in output


@pytest.mark.parametrize("mid", [0.05, 1.75])
def test_outputs_at_a_rail_fail(tmp_path, mid):
    status, output = measure(tmp_path, mid=mid)
    assert status != 0
    assert "rail" in output


@pytest.mark.parametrize("start, stop", [(0, STOP), (STOP, START)])
def test_empty_band_fails(tmp_path, start, stop):
    status, output = measure(tmp_path, start=start, stop=stop)
    assert status != 0
    assert "band" in output


def test_missing_tap_fails(tmp_path):
    circuit = STAND_IN.read_text().replace("tap_n", "tap_x")
    status, output = measure(tmp_path, circuit=circuit)
    assert status != 0
    assert "noise_estimate_uv" not in output


def test_klu_stays_off_for_the_noise_bench():
    # KLU gives wrong .noise results in ngspice, and the noise bench runs with the slicer's options.
    with open(ROOT / "signoff/slicer.toml", "rb") as handle:
        configuration = tomllib.load(handle)
    options = configuration.get("spice", {}).get("options", "")
    assert "klu" not in options.lower()
    assert any(bench["name"] == "noise" for bench in configuration["bench"])
