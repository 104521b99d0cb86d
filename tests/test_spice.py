"""Deck runs of the command benches and the folding of drawn fingers."""

from pathlib import Path

import pytest

from jonquil import spice
from jonquil.measure import MeasurementError

STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 1.32641e-05, timestep = 1.25e-20: cause unrecorded.\n" \
          "code = 0\n"
FINISHED = "code = 1117\n"

CORE = """.subckt core A B VDDA VSS
X0 A B VSS VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X1 VDDA B A VDDA sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X2 A B VSS VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X3 A B VSS VSS sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X4 VDDA B A VDDA sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X5 A B VSS VSS sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
C0 A VSS 1.2e-15
.ends core
"""


def fake_runs(monkeypatch, logs, status=0):
    calls = []

    def run(folder, deck):
        calls.append(Path(folder).name)
        return logs[len(calls) - 1], status, 60.0
    monkeypatch.setattr(spice, "run_ngspice", run)
    return calls


def test_a_finished_transient_gives_its_log_and_time(monkeypatch):
    calls = fake_runs(monkeypatch, [FINISHED])
    assert spice.run_deck(Path("conversion_15pf"), "tran 1n 34u\n") == (FINISHED, 60.0)
    assert calls == ["conversion_15pf"]


def test_a_stopped_transient_fails_at_once(monkeypatch):
    calls = fake_runs(monkeypatch, [STOPPED, FINISHED])
    with pytest.raises(MeasurementError):
        spice.run_deck(Path("conversion_15pf"), "tran 1n 34u\n")
    assert calls == ["conversion_15pf"]


def test_a_failed_exit_fails(monkeypatch):
    fake_runs(monkeypatch, [FINISHED], status=1)
    with pytest.raises(MeasurementError):
        spice.run_deck(Path("offset_01"), "tran 1n 2u\n")


def test_equal_fingers_become_one_instance_with_their_count():
    text, joined = spice.fold_fingers(CORE)
    lines = text.splitlines()
    assert joined == 3
    assert lines[1].startswith("X0 A B VSS VSS sg13_hv_nmos") and lines[1].endswith(" m=3")
    assert lines[2].startswith("X1 VDDA B A VDDA sg13_hv_pmos") and lines[2].endswith(" m=2")
    assert "C0 A VSS 1.2e-15" in lines


def test_a_finger_with_other_junctions_stays_apart():
    text, _ = spice.fold_fingers(CORE)
    assert any(line.startswith("X3 ") and " m=" not in line for line in text.splitlines())


def test_fingers_of_two_subcircuits_are_not_joined():
    text, joined = spice.fold_fingers(CORE + CORE.replace("core", "copy"))
    assert joined == 6
    assert text.count(" m=3") == 2


def test_lines_that_are_not_plain_kit_transistors_pass_unchanged():
    netlist = ("X0 A B VSS VSS sg13_hv_nmos w=5u l=1u m=2\nX1 A B VSS VSS sg13_hv_nmos w=5u l=1u m=2\n"
               "X2 A B VSS VSS sg13_hv_nmos w=5u\n+ l=1u\nX3 A B VSS VSS sg13_hv_nmos w=5u\n+ l=1u\n"
               "X4 A B VSS nokit_nmos w=5u l=1u\nX5 A B VSS nokit_nmos w=5u l=1u\n")
    text, joined = spice.fold_fingers(netlist)
    assert joined == 0
    assert text == netlist
