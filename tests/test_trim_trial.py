import shutil
from pathlib import Path

import pytest

from benches import trim_trial
from measure.errors import MeasurementError

CASES = Path(__file__).parent / "cases" / "trim_trial"
SAMPLE_CASES = Path(__file__).parent / "cases" / "sizing" / "offset"


def test_threshold_reads_the_middle_slice():
    assert trim_trial.threshold(CASES / "threshold", "tt") == -1.25


def test_threshold_refuses_two_figures_and_a_missing_log():
    with pytest.raises(MeasurementError):
        trim_trial.threshold(CASES / "garbled", "tt")
    with pytest.raises(MeasurementError):
        trim_trial.threshold(CASES / "threshold", "ss_cold")


def test_switched_capacitance_through_the_known_load():
    # known load moves the threshold by -2.26 mV for 1 fF, the cell by -1.13 mV
    step, capacitance = trim_trial.switched(-3.0, -1.87, -2.26, 0.0)
    assert step == pytest.approx(-1.13)
    assert capacitance == pytest.approx(0.5)


def test_switched_capacitance_turns_sign_with_swapped_states():
    step, capacitance = trim_trial.switched(-1.87, -3.0, -2.26, 0.0)
    assert step == pytest.approx(1.13)
    assert capacitance == pytest.approx(-0.5)


def test_switched_capacitance_scales_with_the_known_load():
    assert trim_trial.switched(-3.0, -1.87, -2.26, 0.0, known_ff=2.0)[1] == pytest.approx(1.0)


def test_switched_refuses_a_known_load_that_does_not_move():
    with pytest.raises(MeasurementError):
        trim_trial.switched(-3.0, -1.87, 0.5, 0.5)


def test_load_from_a_threshold_shift():
    # the reference is not at zero, so a load read from the shift alone would be wrong
    assert trim_trial.load(-4.0, -1.5, 0.75) == pytest.approx(4.75 / 2.25)


def test_cell_figures_take_the_range_over_levels_in_any_order():
    found = trim_trial.cell_capacitance(CASES / "cell", "tt")
    assert found["minimum_off_ff"] == (0.10, 0.12)
    assert found["minimum_on_ff"] == (0.50, 0.60)
    assert found["long_off_ff"] == (0.13, 0.15)
    assert found["long_on_ff"] == (1.8, 2.0)


def test_cell_figures_refuse_a_missing_level_and_a_missing_log():
    with pytest.raises(MeasurementError):
        trim_trial.cell_capacitance(CASES / "short_cell", "tt")
    with pytest.raises(MeasurementError):
        trim_trial.cell_capacitance(CASES / "cell", "ss_cold")


def test_worst_delay_is_the_slowest_edge_in_both_orders():
    assert trim_trial.worst_delay(CASES / "delay", "tt") == 1.9
    text = (CASES / "delay" / "spec" / "delay" / "tt" / "run.log").read_text()
    lines = text.splitlines()
    edges = [line for line in lines if line.startswith("delay_ns")]
    others = [line for line in lines if not line.startswith("delay_ns")]
    assert trim_trial.delay_figure("\n".join(edges[::-1] + others)) == 1.9


def test_worst_delay_refuses_a_missing_edge():
    with pytest.raises(MeasurementError):
        trim_trial.worst_delay(CASES / "short_delay", "tt")


def offset_run(tmp_path, samples):
    folder = tmp_path / "spec" / "offset"
    for k in samples:
        shutil.copytree(SAMPLE_CASES / f"tt_sample_{k}", folder / f"tt_sample_{k}")
    return tmp_path


def test_offset_sigmas_of_each_slice(tmp_path):
    out = offset_run(tmp_path, [1, 2])
    sigmas = trim_trial.offset_sigmas(out, "tt", samples=2)
    # upper 1 and 3, middle -2 and 2, lower 4 and 0
    assert sigmas["upper"] == pytest.approx(2 ** 0.5)
    assert sigmas["middle"] == pytest.approx(8 ** 0.5)
    assert sigmas["lower"] == pytest.approx(8 ** 0.5)


def test_offset_sigmas_refuse_a_run_short_of_samples(tmp_path):
    out = offset_run(tmp_path, [1, 2])
    with pytest.raises(MeasurementError):
        trim_trial.offset_sigmas(out, "tt", samples=3)


def cells_of(lines, node):
    return [line for line in lines if line.startswith("XTRIM_") and line.split()[2] == node
            and "pfet" in line]


def test_array_is_binary_weighted_on_each_node():
    lines = trim_trial.array(5, 0, bits=3)
    assert len(cells_of(lines, "a_left")) == 7
    assert len(cells_of(lines, "a_right")) == 7
    sources = {line.split()[0]: line.split()[3] for line in lines if line.startswith("VTRIM_")}
    # bits 0 and 2 of a_left on: their inverters' inputs low
    assert sources == {"VTRIM_left0": "0", "VTRIM_left1": "{vdd}", "VTRIM_left2": "0",
                       "VTRIM_right0": "{vdd}", "VTRIM_right1": "{vdd}", "VTRIM_right2": "{vdd}"}


def test_array_bit_sizes_follow_their_weight():
    lines = trim_trial.array(0, bits=3)
    assert cells_of(lines, "a_right") == []
    weights = {}
    for line in cells_of(lines, "a_left"):
        tag = line.split()[0].split("_")[1]
        weights[tag] = weights.get(tag, 0) + 1
    assert weights == {"left0": 1, "left1": 2, "left2": 4}


def test_cell_gate_on_node_a_and_well_at_vdd():
    cell = cells_of(trim_trial.bit("cell", "a_left", 1, trim_trial.MINIMUM, 1), "a_left")[0]
    drain, gate, source, body = cell.split()[1:5]
    assert gate == "a_left" and drain == source == "trim_drive_cell" and body == "vdd"
    assert "W=0.42 L=0.15 " in cell


def test_array_and_bit_refuse_bad_codes():
    with pytest.raises(ValueError):
        trim_trial.array(8, 0, bits=3)
    with pytest.raises(ValueError):
        trim_trial.array(-1, 0, bits=3)
    with pytest.raises(ValueError):
        trim_trial.bit("cell", "a_left", 1, trim_trial.MINIMUM, 2)


def test_add_to_comparator_once_before_ends():
    text = ".subckt lg_comparator a\nXM1 a\n.ends lg_comparator\n"
    added = trim_trial.add_to_comparator(text, ["CTRIM a_left vss 1f\n"])
    assert added.index("CTRIM") < added.index(".ends")
    with pytest.raises(ValueError):
        trim_trial.add_to_comparator(added, ["CTRIM a_left vss 1f\n"])
    with pytest.raises(ValueError):
        trim_trial.add_to_comparator("XM1 a\n", [])


def test_scaled_inverter_follows_the_cell_count():
    lines = trim_trial.bit("top", "a_left", 32, trim_trial.MINIMUM, 1, scaled=True)
    drivers = [line for line in lines if line.startswith(("XTRIM_top_N", "XTRIM_top_P"))]
    assert len(drivers) == 2 and all("W=13.44 L=0.15 " in line for line in drivers)
    lines = trim_trial.bit("top", "a_left", 32, trim_trial.MINIMUM, 1)
    assert all("W=0.42 L=0.15 " in line for line in lines if line.startswith("XTRIM_top_N"))
