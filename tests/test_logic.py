# ==============================================================================
# test_logic.py  logic bench list and log reading
# ==============================================================================

import pytest

from benches import logic
from jonquil.measure import MeasurementError


def log(verdicts: dict, failures: int) -> str:
    lines = ["  known  10.000 pF  offset 32  osr 256  code 16576  expected 16576"]
    for name in logic.CASES:
        verdict = verdicts.get(name, "pass")
        errors = 0 if verdict == "pass" else 2
        lines.append(f"case {name:<16} {verdict:<4} errors={errors} code=1072 expected=1072")
    lines.append(f"failures = {failures}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ list

def test_list_carries_the_loop_code():
    lines = logic.entry_lines().splitlines()
    assert lines[0] == "known 1.000000e-11 32 256 16576"
    assert "known 7.300000e-12 20 64 1204" in lines


# ------------------------------------------------------------------ logs

def test_clean_log():
    assert logic.logic_failures(log({}, 0)) == 0


def test_failed_cases_are_counted():
    assert logic.logic_failures(log({"timing": "FAIL", "osr_change": "FAIL"}, 2)) == 2


def test_count_disagreeing_with_cases_fails():
    with pytest.raises(MeasurementError):
        logic.logic_failures(log({"timing": "FAIL"}, 0))


def test_missing_case_fails():
    text = "".join(line + "\n" for line in log({}, 0).splitlines() if "held_start" not in line)
    with pytest.raises(MeasurementError):
        logic.logic_failures(text)


def test_repeated_case_fails():
    text = log({}, 0) + "case timing           pass errors=0 length=65,257\n"
    with pytest.raises(MeasurementError):
        logic.logic_failures(text)


def test_garbled_case_fails():
    text = log({}, 0).replace("case timing           pass", "case timing passed")
    with pytest.raises(MeasurementError):
        logic.logic_failures(text)


def test_pass_with_errors_fails():
    text = log({}, 0).replace("case timing           pass errors=0", "case timing           pass errors=3")
    with pytest.raises(MeasurementError):
        logic.logic_failures(text)


def test_missing_failures_line_fails():
    with pytest.raises(MeasurementError):
        logic.logic_failures(log({}, 0).replace("failures = 0\n", ""))


def test_unknown_outputs_read():
    assert logic.read_count("  dac_code  6 of  6 bits unknown\nunknown_outputs = 6\n", "unknown_outputs") == 6


@pytest.mark.parametrize("text", ["", "unknown_outputs = 2.5\n", "unknown_outputs = x\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\n", "unknown_outputs = -1\n"])
def test_unreadable_count_fails(text):
    with pytest.raises(MeasurementError):
        logic.read_count(text, "unknown_outputs")
