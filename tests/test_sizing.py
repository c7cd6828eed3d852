import math
from pathlib import Path

import pytest

from benches import sizing

CASES = Path(__file__).parent / "cases" / "sizing"
LINE = "XM5 b_left outp a_left vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58\n"


def test_device_line_sets_geometry():
    line = sizing.device_line(LINE, 17, 0.5)
    assert "W=17 L=0.5 " in line
    # 0.29 um of diffusion beyond the gate on each side
    assert "AD=4.93 AS=4.93 PD=34.58 PS=34.58" in line
    assert line.startswith("XM5 b_left outp a_left vss ")


def test_device_line_keeps_width_and_length_apart():
    line = sizing.device_line(LINE, 0.5, 17)
    assert "W=0.5 L=17 " in line
    assert "AD=0.145 " in line


def test_device_line_refuses_odd_fingers():
    with pytest.raises(ValueError):
        sizing.device_line(LINE.replace("nf=1", "nf=3"), 17, 0.5)


def test_device_line_shares_drains_of_fingers():
    # four fingers of 3.75 um: two inner drains, two outer and one inner source
    line = "XP3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=0.15 nf=4 AD=1 AS=1 PD=1 PS=1\n"
    line = sizing.device_line(line, 15, 0.15)
    assert "AD=2.175 AS=3.2625 PD=1.16 PS=9.24" in line


def test_apply_sizes_refuses_missing_device(tmp_path):
    folder = tmp_path / "circuits"
    folder.mkdir()
    (folder / "lg_comparator.spice").write_text(LINE)
    with pytest.raises(ValueError):
        sizing.apply_sizes(tmp_path, {(sizing.COMPARATOR, "XM6"): (17, 0.5)})
    sizing.apply_sizes(tmp_path, {(sizing.COMPARATOR, "XM5"): (17, 0.5)})
    assert "W=17 " in (folder / "lg_comparator.spice").read_text()


def test_sigma_is_sample_sigma():
    # deviations -2, 0, +2 over n - 1 = 2 gives 2, not the population 1.63
    assert sizing.sigma([1.0, 3.0, 5.0]) == pytest.approx(2.0)
    assert sizing.sigma([-1.0, -3.0, -5.0]) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        sizing.sigma([1.0])


@pytest.mark.parametrize("readings", [{"tt": 0.3, "ss_hot": 0.1}, {"ss_hot": 0.1, "tt": 0.3}])
def test_worst_in_both_orders(readings):
    assert sizing.worst(readings, min) == ("ss_hot", 0.1)
    assert sizing.worst(readings, max) == ("tt", 0.3)


def test_worst_refuses_nothing():
    with pytest.raises(ValueError):
        sizing.worst({}, min)


def test_offset_summary_counts_missing_samples():
    summary = sizing.offset_summary(CASES / "offset", 3)
    # upper has all three samples, 1, 3 and 5 mV
    assert summary["upper"] == (pytest.approx(2.0), 3)
    # middle misses the undecided third sample, -2 and +2 mV
    assert summary["middle"][1] == 2
    assert summary["middle"][0] == pytest.approx(math.sqrt(8))
    assert summary["lower"] == (pytest.approx(math.sqrt(8)), 2)


def test_offset_summary_of_no_samples_is_not_a_number(tmp_path):
    summary = sizing.offset_summary(tmp_path, 3)
    assert math.isnan(summary["upper"][0]) and summary["upper"][1] == 0


def test_device_line_changes_model():
    line = sizing.device_line(LINE, 3, 0.15, "nfet_01v8_lvt")
    assert " sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 " in line


def passing_result():
    corner = {"delay": 1.9, "glitch": 0.25, "residual": 0.05, "trip": 0.65}
    return {"delay": {name: dict(corner) for name in sizing.DELAY_CORNERS},
            "power": {"total": 0.9}, "problems": [], "offset": None}


ROOT = Path(__file__).resolve().parent.parent
LIMITS = sizing.gate_limits([ROOT / "signoff/slicer.limits.toml", ROOT / "signoff/slicer.toml"])


def test_gate_limits_read_from_the_configuration():
    assert LIMITS == {"delay": 2.0, "power": 1.0, "glitch_margin": 0.2, "reset_residual": 0.1}


def test_gate_limits_refuse_a_missing_row(tmp_path):
    path = tmp_path / "partial.toml"
    path.write_text('[[spec]]\nname = "delay"\nmax = 2.0\n')
    with pytest.raises(ValueError):
        sizing.gate_limits([path])


def test_fast_rows_met_when_all_hold():
    assert sizing.fast_rows_met(passing_result(), LIMITS)


@pytest.mark.parametrize("figure, value", [("delay", 2.05), ("glitch", 0.19), ("residual", 0.2)])
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_fast_rows_miss_on_any_corner(figure, value, corner):
    result = passing_result()
    result["delay"][corner][figure] = value
    assert not sizing.fast_rows_met(result, LIMITS)


def test_fast_rows_miss_on_power_and_missing_readings():
    result = passing_result()
    result["power"]["total"] = 1.02
    assert not sizing.fast_rows_met(result, LIMITS)
    result = passing_result()
    del result["delay"]["ff_hot"]
    assert not sizing.fast_rows_met(result, LIMITS)
    result = passing_result()
    result["power"] = {}
    assert not sizing.fast_rows_met(result, LIMITS)


def test_row_marks_a_skipped_offset_run():
    result = passing_result()
    result["power"] = {"total": 0.9, "bank": 0.5, "clock": 0.3, "hold": 0.05, "ladder": 0.045}
    result["delay"]["ss_hot"]["delay"] = 2.05
    cells = sizing.row("case", result, 30)
    assert cells[1:4] == ["not run"] * 3
    assert cells[5] == "2.050"
