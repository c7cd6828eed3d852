import re
from pathlib import Path

import pytest

from tests.ngspice_deck import run

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests/cases/finger_stand_in.spice"
SHIFT = ROOT / "benches/finger_shift.inc"
RESTORE = ROOT / "benches/finger_restore.inc"
NMOS = "nfet_01v8"
PMOS = "pfet_01v8_lvt"


def deck(device, partner, model, sign, count, partner_count, shift="1m"):
    """The shift, then every finger's delvto, the restore and every delvto again."""
    fingers = [f"{name}_{k}" for name, total in ((device, 4), (partner, 4)) for k in
               range(1, total + 1) if (name, k) in PRESENT]
    reads = " ".join(f"@m.x1.{finger}.msky130_fd_pr__{model}[delvto]" for finger in fingers)
    return f"""* finger shift test
.include {STAND_IN}
.control
set numdgt=10
let shift = {shift}
let sign = {sign}
let finger_count = {count}
let partner_count = {partner_count}
let finger_index = 0
let finger_value = 0
let vth_step = 0
let step_low = 0
let step_high = 0
let finger_original = vector(16)*0
let finger_before = vector(16)*0
let partner_before = vector(16)*0
set prefix = x1
set device = {device}
set partner = {partner}
set model = {model}
.include {SHIFT}
echo "vth_step_mv = $&vth_step"
op
echo "shifted"
print {reads}
destroy all
.include {RESTORE}
op
echo "restored"
print {reads}
quit 0
.endc
.end
"""


PRESENT = {("xm5", k) for k in range(1, 5)} | {("xm6", k) for k in range(1, 5)} | \
    {("xm10", 1), ("xm10", 2), ("xm11", 1), ("xm11", 2), ("xm7", 1)}


def delvto(output, part):
    """Each finger's delvto printed after the shift or after the restore."""
    text = output.split(part, 1)[1]
    return {match.group(1): float(match.group(2)) for match in re.finditer(
        r"^@m\.x1\.(\w+)\.m\w+\[delvto\] = (\S+)$", text.split("restored")[0], re.M)}


@pytest.mark.parametrize("device, partner, model, sign, count, partner_count", [
    ("xm5", "xm6", NMOS, 1, 4, 4),
    ("xm6", "xm5", NMOS, 1, 4, 4),
    ("xm10", "xm11", PMOS, -1, 2, 2),
    ("xm11", "xm10", PMOS, -1, 2, 2),
])
def test_every_finger_shifts_and_returns(tmp_path, device, partner, model, sign, count,
                                         partner_count):
    status, output = run(deck(device, partner, model, sign, count, partner_count), tmp_path)
    assert status == 0, output[-2000:]
    step = float(re.search(r"^vth_step_mv = (\S+)$", output, re.M).group(1))
    assert step == pytest.approx(1.0, abs=0.01)
    shifted = delvto(output, "shifted")
    assert shifted == pytest.approx(
        {f"{device}_{k}": sign * 1e-3 for k in range(1, count + 1)}
        | {f"{partner}_{k}": 0.0 for k in range(1, partner_count + 1)}, abs=1e-12)
    restored = delvto(output, "restored")
    assert restored == pytest.approx({name: 0.0 for name in shifted}, abs=1e-12)


@pytest.mark.parametrize("device, partner, model, sign, count, partner_count, message", [
    # the wrong direction for each type
    ("xm5", "xm6", NMOS, -1, 4, 4, "fingers of xm5 moved their Vt by -0.9"),
    ("xm10", "xm11", PMOS, 1, 2, 2, "fingers of xm10 moved their Vt by -"),
    # a finger more than the device has, on either side
    ("xm5", "xm6", NMOS, 1, 5, 4, "no finger xm5_5"),
    ("xm5", "xm6", NMOS, 1, 4, 5, "no finger xm6_5"),
    # the model of the other type
    ("xm5", "xm6", PMOS, 1, 4, 4, "no finger xm5_1 of pfet_01v8_lvt"),
    # a partner that moves, here the device itself
    ("xm5", "xm5", NMOS, 1, 4, 4, "xm5_1 moved by"),
    # no fingers, or no sign
    ("xm5", "xm6", NMOS, 1, 0, 4, "xm5 has 0 fingers"),
    ("xm5", "xm6", NMOS, 0, 4, 4, "sign of xm5"),
])
def test_broken_step_fails(tmp_path, device, partner, model, sign, count, partner_count,
                           message):
    status, output = run(deck(device, partner, model, sign, count, partner_count), tmp_path)
    assert status != 0
    assert message in output


# planted bugs in a copy of the step
# A finger left behind must fail whether it comes first or last.
PLANTED = {
    "twice the step on each finger": (
        "finger_original[finger_index - 1] + sign*shift",
        "finger_original[finger_index - 1] + 2*sign*shift"),
    "the first finger alone": (
        "  alter {$instance}[delvto] = $&finger_value\n  let finger_index = finger_index + 1",
        "  alter {$instance}[delvto] = $&finger_value\n  let finger_index = finger_count + 1"),
    "every finger but the first": (
        "* every finger together\n* delvto adds to vth0, which is negative for PMOS, so PMOS "
        "takes sign -1.\nlet finger_index = 1",
        "* every finger together\n* delvto adds to vth0, which is negative for PMOS, so PMOS "
        "takes sign -1.\nlet finger_index = 2"),
    "the partner's fingers in place of the device's": (
        "  set finger = {$device}_$&finger_index\n  set instance = @m.{$prefix}.{$finger}"
        ".msky130_fd_pr__{$model}\n  let finger_value = finger_original",
        "  set finger = {$partner}_$&finger_index\n  set instance = @m.{$prefix}.{$finger}"
        ".msky130_fd_pr__{$model}\n  let finger_value = finger_original"),
}


@pytest.mark.parametrize("bug", sorted(PLANTED))
def test_planted_bug_fails(tmp_path, bug):
    right, wrong = PLANTED[bug]
    text = SHIFT.read_text()
    assert text.count(right) == 1
    copy = tmp_path / "finger_shift.inc"
    copy.write_text(f"* Deliberate test bug: {bug}.\n" + text.replace(right, wrong))
    status, output = run(deck("xm5", "xm6", NMOS, 1, 4, 4).replace(str(SHIFT), str(copy)),
                         tmp_path)
    assert status != 0
    assert "error:" in output
