import re
from pathlib import Path

import pytest

from tests.ngspice_deck import run

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests/cases/references_stand_in.spice"
MEASURE = ROOT / "benches/references_measure.inc"

TAPS = {"tap_p": 1.066667, "tap_c": 1.0, "tap_n": 0.933333}
# each reference's own tap
OWN = {"refp_upper": "tap_p", "refn_upper": "tap_n", "refp_middle": "tap_c",
       "refn_middle": "tap_c", "refp_lower": "tap_n", "refn_lower": "tap_p"}
# distances from the taps in mV, all unequal
DISTANCES = {"refp_upper": 0.011, "refn_upper": -0.023, "refp_middle": 0.037,
             "refn_middle": -0.041, "refp_lower": 0.052, "refn_lower": -0.013}


def measure(distances, folder, stand_in=STAND_IN):
    values = dict(TAPS)
    values.update({name: TAPS[OWN[name]] + distances[name] / 1000 for name in OWN})
    parameters = " ".join(f"{name}={value:.9f}" for name, value in values.items())
    deck = (f"* references measure test\n.param {parameters}\n.include {stand_in}\n"
            f".control\nop\n.include {MEASURE}\nquit 0\n.endc\n.end\n")
    status, output = run(deck, folder)
    printed = {match.group(1): float(match.group(2))
               for match in re.finditer(r"^(\w+_mv) = (\S+)$", output, re.M)}
    return status, output, printed


def test_each_reference_against_its_own_tap(tmp_path):
    status, output, printed = measure(DISTANCES, tmp_path)
    assert status == 0, output[-2000:]
    for name, distance in DISTANCES.items():
        assert printed[f"{name}_mv"] == pytest.approx(distance, abs=1e-6), name
    assert printed["reference_error_mv"] == pytest.approx(0.052, abs=1e-6)


@pytest.mark.parametrize("name", list(OWN))
@pytest.mark.parametrize("sign", [1, -1])
def test_largest_distance_of_either_sign_anywhere(tmp_path, name, sign):
    distances = dict(DISTANCES)
    distances[name] = sign * 0.2
    status, output, printed = measure(distances, tmp_path)
    assert status == 0, output[-2000:]
    assert printed["reference_error_mv"] == pytest.approx(0.2, abs=1e-6)


def test_a_reference_on_another_tap_reads_the_tap_spacing(tmp_path):
    # the lower slice's refn on tap_n, as a swapped tree would put it
    distances = dict(DISTANCES)
    distances["refn_lower"] = (TAPS["tap_n"] - TAPS["tap_p"]) * 1000
    status, output, printed = measure(distances, tmp_path)
    assert status == 0, output[-2000:]
    assert printed["reference_error_mv"] == pytest.approx(133.334, abs=1e-3)


def test_a_missing_reference_is_an_ngspice_error(tmp_path):
    text = STAND_IN.read_text().replace("vrefn_lower refn_lower vss {refn_lower}\n", "")
    stand_in = tmp_path / "stand_in.spice"
    stand_in.write_text(text)
    status, output, printed = measure(DISTANCES, tmp_path, stand_in)
    assert re.search(r"^error", output, re.M | re.I), output[-2000:]
