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
    (folder / "nand2.spice").write_text(LINE)
    with pytest.raises(ValueError):
        sizing.apply_sizes(tmp_path, {(sizing.NAND, "XM6"): (17, 0.5)})
    sizing.apply_sizes(tmp_path, {(sizing.NAND, "XM5"): (17, 0.5)})
    assert "W=17 " in (folder / "nand2.spice").read_text()


def comparator_copy(tmp_path, case="lg_fingers.spice"):
    folder = tmp_path / "circuits"
    folder.mkdir()
    path = folder / "lg_comparator.spice"
    path.write_text((CASES / case).read_text())
    return path


def lines_of(path, prefix):
    return [line for line in path.read_text().splitlines() if line.startswith(prefix)]


def changed(path):
    before = (CASES / "lg_fingers.spice").read_text().splitlines()
    after = path.read_text().splitlines()
    assert len(before) == len(after)
    return [new for old, new in zip(before, after) if old != new]


# the case's own sizes, total width over its fingers
CASE_SIZES = {
    **{(sizing.COMPARATOR, name): (5, 0.8) for name in ("XM1", "XM2", "XM3", "XM4")},
    **sizing.pair("XM5", "XM6", (17, 0.35)),
    **sizing.pair("XM7", "XM8", (10, 0.15)),
    **sizing.pair("XM9", "XM12", (9, 0.15)),
    **sizing.pmos_pair(14.5, 0.4),
}


def test_fingers_of_the_case_sizes_give_the_drawn_schematic(tmp_path):
    path = comparator_copy(tmp_path)
    sizing.apply_sizes(tmp_path, CASE_SIZES)
    assert path.read_text() == (CASES / "lg_fingers.spice").read_text()


def test_fingers_share_the_total_width(tmp_path):
    path = comparator_copy(tmp_path)
    sizing.apply_sizes(tmp_path, {(sizing.COMPARATOR, "XM5"): (20, 0.5)})
    # four fingers of 5 um, node B shared, node A at each finger's end
    expected = [f"XM5_{k} b_left outp a_left vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 "
                "AD=1.25 AS=2.5 PD=5.5 PS=11" for k in range(1, 5)]
    assert lines_of(path, "XM5_") == expected
    assert changed(path) == expected


def test_fingers_keep_their_ends_and_change_model(tmp_path):
    path = comparator_copy(tmp_path)
    sizing.apply_sizes(tmp_path, {(sizing.COMPARATOR, "XM10"): (18, 0.45, "pfet_01v8")})
    # vdd owns an end on the outer fingers and is shared on the inner ones
    head = "outn outp vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.45 nf=1"
    expected = [f"XM10_1 {head} AD=1.125 AS=2.25 PD=5 PS=10",
                f"XM10_2 {head} AD=1.125 AS=1.125 PD=5 PS=5",
                f"XM10_3 {head} AD=1.125 AS=1.125 PD=5 PS=5",
                f"XM10_4 {head} AD=1.125 AS=2.25 PD=5 PS=10"]
    assert lines_of(path, "XM10_") == expected
    assert changed(path) == expected


@pytest.mark.parametrize("device, expected", [
    ("XM1", ["XM1_1 a_left refn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.8 nf=1 AD=0.75 AS=1.5 PD=3.5 PS=7",
             "XM1_2 a_left refn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.8 nf=1 AD=0.75 AS=1.5 PD=3.5 PS=7"]),
    ("XM12", [f"XM12_{k} outp latch vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.8 nf=1 AD=0.75 "
              + ("AS=1.5 PD=3.5 PS=7" if k == 4 else "AS=0.75 PD=3.5 PS=3.5") for k in range(1, 5)]),
])
def test_fingers_of_one_device_alone(tmp_path, device, expected):
    # XM1 must not reach XM10 to XM12, nor XM12 reach XM1
    path = comparator_copy(tmp_path)
    sizing.apply_sizes(tmp_path, {(sizing.COMPARATOR, device): (len(expected) * 3, 0.8)})
    assert changed(path) == expected


def test_rewritten_fingers_are_drawn(tmp_path):
    from layout.draw_bank import read_devices
    path = comparator_copy(tmp_path)
    sizing.apply_sizes(tmp_path, {**CASE_SIZES, **sizing.pair("XM5", "XM6", (20, 0.5))})
    devices = read_devices(path)
    assert (devices["M5"].count, devices["M5"].finger_width, devices["M5"].length) == (4, 5, 0.5)
    assert devices["M6"].width == 20
    assert (devices["M7"].count, devices["M7"].finger_width) == (4, 2.5)


@pytest.mark.parametrize("case", ["missing_finger.spice", "wrong_finger.spice", "garbled_finger.spice"])
def test_fingers_refuse_a_broken_device(tmp_path, case):
    comparator_copy(tmp_path, case)
    with pytest.raises(ValueError):
        sizing.apply_sizes(tmp_path, {(sizing.COMPARATOR, "XM5"): (20, 0.5)})


def test_fingers_refuse_a_device_on_one_line(tmp_path):
    folder = tmp_path / "circuits"
    folder.mkdir()
    (folder / "lg_comparator.spice").write_text(LINE)
    with pytest.raises(ValueError):
        sizing.apply_sizes(tmp_path, {(sizing.COMPARATOR, "XM5"): (17, 0.5)})


def test_fingers_refuse_a_missing_device_and_the_drawing_grid(tmp_path):
    comparator_copy(tmp_path)
    with pytest.raises(ValueError):
        sizing.apply_sizes(tmp_path, {(sizing.COMPARATOR, "XM13"): (17, 0.5)})
    # 10.01 um over four fingers is off the grid
    with pytest.raises(ValueError):
        sizing.apply_sizes(tmp_path, {(sizing.COMPARATOR, "XM7"): (10.01, 0.15)})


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
    summary = sizing.offset_summary(CASES / "offset", "tt", 3)
    # upper has all three samples, 1, 3 and 5 mV
    assert summary["upper"] == (pytest.approx(2.0), 3)
    # middle misses the undecided third sample, -2 and +2 mV
    assert summary["middle"][1] == 2
    assert summary["middle"][0] == pytest.approx(math.sqrt(8))
    assert summary["lower"] == (pytest.approx(math.sqrt(8)), 2)


def test_offset_summary_of_no_samples_is_not_a_number(tmp_path):
    summary = sizing.offset_summary(tmp_path, "tt", 3)
    assert math.isnan(summary["upper"][0]) and summary["upper"][1] == 0


def test_offset_summary_reads_its_own_corner():
    summary = sizing.offset_summary(CASES / "offset", "ss_hot", 3)
    # 2, 6, 10 mV; -4, 0, 4 mV; 10, 10, 16 mV
    assert summary["upper"] == (pytest.approx(4.0), 3)
    assert summary["middle"] == (pytest.approx(4.0), 3)
    assert summary["lower"] == (pytest.approx(math.sqrt(12)), 3)


def test_offset_problems_name_each_short_slice():
    offset = {corner: sizing.offset_summary(CASES / "offset", corner, 3) for corner in ("tt", "ss_hot")}
    assert sizing.offset_problems(offset, 3) == [
        "offset at tt: middle slice has 2 of 3 samples",
        "offset at tt: lower slice has 2 of 3 samples",
    ]
    assert len(sizing.offset_problems(offset, 30)) == 6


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
    assert cells[1:7] == ["not run"] * 6
    assert cells[8] == "2.050"
    assert len(cells) == len(sizing.HEADER)


def test_row_puts_tt_before_ss_hot():
    result = passing_result()
    result["power"] = {"total": 0.9, "bank": 0.5, "clock": 0.3, "hold": 0.05, "ladder": 0.045}
    result["offset"] = {corner: sizing.offset_summary(CASES / "offset", corner, 3)
                        for corner in ("ss_hot", "tt")}
    cells = sizing.row("case", result, 3)
    assert cells[1:7] == ["2.00", "2.83 (2)", "2.83 (2)", "4.00", "4.00", "3.46"]
    assert sizing.HEADER[1:7] == ["Upper tt mV", "Middle tt mV", "Lower tt mV",
                                  "Upper ss_hot mV", "Middle ss_hot mV", "Lower ss_hot mV"]
