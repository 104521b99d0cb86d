"""The conversion bench's second run of a transient that stopped early."""

from pathlib import Path

import pytest

from jonquil import spice
from jonquil.measure import MeasurementError

STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 3.33582e-08, timestep = 1.25e-20: trouble\n" \
          "Error: measure  tvalid  when(WHEN) : out of interval\ncode = 0\n"
FINISHED = "code = 947\n"
DECK = ".option klu method=trap\ntran 1n 34u 0 10n uic\n"


def fake_runs(monkeypatch, logs):
    calls = []

    def run(folder, deck):
        calls.append((Path(folder).name, deck))
        return logs[len(calls) - 1], 0, 60.0
    monkeypatch.setattr(spice, "run_ngspice", run)
    return calls


def test_a_finished_transient_runs_once(monkeypatch):
    calls = fake_runs(monkeypatch, [FINISHED])
    assert spice.run_deck(Path("conversion_15pf"), DECK) == (FINISHED, 60.0, [])
    assert len(calls) == 1


def test_a_stopped_transient_runs_again_with_gear(monkeypatch):
    calls = fake_runs(monkeypatch, [STOPPED, FINISHED])
    text, seconds, notes = spice.run_deck(Path("conversion_15pf"), DECK)
    assert text == FINISHED and seconds == 120.0
    assert calls[1] == ("retry", ".option klu method=gear\ntran 1n 34u 0 10n uic\n")
    assert notes and "0.033 us" in notes[0]


def test_a_second_stop_fails_the_bench(monkeypatch):
    fake_runs(monkeypatch, [STOPPED, STOPPED])
    with pytest.raises(MeasurementError):
        spice.run_deck(Path("conversion_15pf"), DECK)


def test_a_stop_without_the_trapezoidal_rule_fails_at_once(monkeypatch):
    calls = fake_runs(monkeypatch, [STOPPED, FINISHED])
    with pytest.raises(MeasurementError):
        spice.run_deck(Path("offset_01"), "tran 1n 2u 0 10n uic\n")
    assert len(calls) == 1
