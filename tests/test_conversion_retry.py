"""The conversion bench's second run of a transient that stopped early."""

from pathlib import Path

import pytest

from benches import conversion
from jonquil.measure import MeasurementError

STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 3.33582e-08, timestep = 1.25e-20: trouble\n" \
          "Error: measure  tvalid  when(WHEN) : out of interval\ncode = 0\n"
FINISHED = "code = 947\n"
DECK = ".option klu method=trap\ntran 1n 34u 0 10n uic\n"


def fake_runs(logs):
    calls = []

    def run(folder, deck, check=True):
        calls.append((Path(folder).name, deck))
        text = logs[len(calls) - 1]
        if check and not conversion.ngspice_ran(text):
            raise MeasurementError("failed")
        return text, 60.0
    return run, calls


def test_a_finished_transient_runs_once(monkeypatch):
    run, calls = fake_runs([FINISHED])
    monkeypatch.setattr(conversion, "run_ngspice", run)
    text, seconds, notes = conversion.run_conversion(Path("conversion_15pf"), DECK)
    assert (text, seconds, notes) == (FINISHED, 60.0, [])
    assert len(calls) == 1


def test_a_stopped_transient_runs_again_with_gear(monkeypatch):
    run, calls = fake_runs([STOPPED, FINISHED])
    monkeypatch.setattr(conversion, "run_ngspice", run)
    text, seconds, notes = conversion.run_conversion(Path("conversion_15pf"), DECK)
    assert text == FINISHED and seconds == 120.0
    assert calls[1] == ("retry", ".option klu method=gear\ntran 1n 34u 0 10n uic\n")
    assert notes and "0.033 us" in notes[0]


def test_a_second_stop_fails_the_bench(monkeypatch):
    run, _ = fake_runs([STOPPED, STOPPED])
    monkeypatch.setattr(conversion, "run_ngspice", run)
    with pytest.raises(MeasurementError):
        conversion.run_conversion(Path("conversion_15pf"), DECK)
