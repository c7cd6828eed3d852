"""Counts the correct held decisions of the pam4 bench from the waveforms it wrote."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pam4_pattern  # noqa: E402
from measure import decisions, edges, waveforms  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

OUTPUTS = {"upper": "v(q_upper)", "middle": "v(q_middle)", "lower": "v(q_lower)"}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waveforms.read_wrdata(folder / "pam4.txt", ["v(clk)", *OUTPUTS.values()])
    t = data["time"]

    # clock edges at the slicer's clock pin
    judged = pam4_pattern.clock_edges()
    rising = edges.crossings(t, data["v(clk)"], vdd / 2, "rise")
    rising = rising[rising < judged[-1] + pam4_pattern.SYMBOL_PERIOD / 2]
    clock = [edges.crossing(t, data["v(clk)"], vdd / 2, "rise", start=edge - 0.5e-9, stop=edge + 0.5e-9)
             for edge in judged]
    if len(rising) != len(judged) + pam4_pattern.SETTLING_SYMBOLS:
        raise MeasurementError(f"{len(rising)} clock edges, expected "
                               f"{len(judged) + pam4_pattern.SETTLING_SYMBOLS}")

    # decisions per slice
    levels = pam4_pattern.differential()
    settled = pam4_pattern.SETTLING_SYMBOLS
    total = 0
    for name, vector in OUTPUTS.items():
        expected = decisions.expected_decisions(levels, pam4_pattern.THRESHOLDS[name])
        correct = decisions.count_correct(t, data[vector], clock, expected[settled:],
                                          expected[settled - 1], vdd)
        print(f"correct_{name} = {correct}")
        total += correct
    print(f"correct_decisions = {total}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"pam4: {error}", file=sys.stderr)
        sys.exit(1)
