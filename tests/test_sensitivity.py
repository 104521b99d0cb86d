# ==============================================================================
# test_sensitivity.py  offset and supply sensitivity arithmetic
# ==============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

from jonquil.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "sensitivity.py"
spec = importlib.util.spec_from_file_location("sensitivity", SCRIPT)
sensitivity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sensitivity)

# 8.064 pF of reference gives 0.125 codes/fF at 64 cycles
CAPACITORS = {**{f"coff{bit}": 0.3125e-12 * 2 ** bit for bit in range(6)}, "cref": 8.064e-12, "cwtop": 0.5e-12}


def conversion_run(folder: Path, log: str) -> Path:
    run = folder / "spec" / "conversion_10pf" / "typical"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    return run


# ------------------------------------------------------------------ expected moves

def test_offset_above_vcm_lowers_the_code():
    move = sensitivity.offset_move(2e-3, 10e-12, 10e-12, 10e-12, 8e-12, 3.3)
    assert move == pytest.approx(-2e-3 * 38e-12 / 1.65)
    assert sensitivity.offset_move(-2e-3, 10e-12, 10e-12, 10e-12, 8e-12, 3.3) == pytest.approx(-move)


def test_supply_against_held_vcm_raises_the_code():
    move = sensitivity.supply_move(10e-3, 10e-12, 10e-12, 8e-12, 3.3, vcm_follows=False)
    assert move == pytest.approx(10e-3 * 28e-12 / 3.31)
    assert sensitivity.supply_move(-10e-3, 10e-12, 10e-12, 8e-12, 3.3, vcm_follows=False) < 0.0


def test_supply_with_vcm_at_half_moves_nothing():
    assert sensitivity.supply_move(10e-3, 10e-12, 10e-12, 8e-12, 3.3, vcm_follows=True) == 0.0


def test_report_gives_moves_from_the_reference():
    results = {name: {"code": code, "cpu": 1500.0, "folder": Path(name)}
               for name, code in (("reference", 1117), ("ota1_offset", 1111),
                                  ("vdda_vcm_held", 1128), ("vdda_vcm_half", 1117))}
    lines = sensitivity.report(results, CAPACITORS, 3.3)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["codes_per_ff"]) == pytest.approx(0.125)
    assert int(figures["move_codes_ota1_offset"]) == -6
    assert float(figures["move_ff_ota1_offset"]) == pytest.approx(-48.0)
    assert float(figures["move_ff_vdda_vcm_held"]) == pytest.approx(88.0)
    assert float(figures["move_ff_vdda_vcm_half"]) == 0.0

    # 10 pF + 10 pF (code 32) + 10.1875 pF idle + 8.064 pF, 2 mV over 1.65 V
    assert float(figures["expected_ff_ota1_offset"]) == pytest.approx(-46.37, abs=0.01)


# ------------------------------------------------------------------ logs and decks

def test_reads_the_code_of_one_run(tmp_path):
    run = conversion_run(tmp_path, "code = 1117\nvcm_error_mv = -0.006\n")
    assert sensitivity.run_folder(tmp_path) == run
    assert sensitivity.read_code(run) == 1117


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        sensitivity.run_folder(tmp_path)
    with pytest.raises(MeasurementError):
        sensitivity.read_code(tmp_path)


@pytest.mark.parametrize("log", ["code = 11x7\n", "code = 0\n", "code = 1117.5\n", "vcm_error_mv = 0\n",
                                 "code = 1117\ncode = 1118\n"])
def test_garbled_log_fails(tmp_path, log):
    with pytest.raises(MeasurementError):
        sensitivity.read_code(conversion_run(tmp_path, log))


def test_two_runs_in_one_folder_fail(tmp_path):
    conversion_run(tmp_path, "code = 1117\n")
    (tmp_path / "spec" / "conversion_10pf" / "typical_vdd_3.31").mkdir()
    (tmp_path / "spec" / "conversion_10pf" / "typical_vdd_3.31" / "run.log").write_text("code = 1117\n")
    with pytest.raises(MeasurementError):
        sensitivity.run_folder(tmp_path)


def test_deck_takes_the_last_supply():
    deck = ".lib /kit/cornerCAP.lib cap_typ\n.param vdd=3.3\n.param csensor=10p\n.param vdd=3.31\n"
    assert sensitivity.deck_parameter(deck, "vdd") == 3.31
    assert sensitivity.capacitor_corner(deck) == "typ"
    with pytest.raises(MeasurementError):
        sensitivity.deck_parameter(deck, "vddl")
    with pytest.raises(MeasurementError):
        sensitivity.capacitor_corner(".param vdd=3.3\n")


# ------------------------------------------------------------------ patched copies

def small_project(root: Path) -> Path:
    for name in ("cells/channel.spice", "benches/channel_bench.spice"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    for built in ("build/rtl", "build/gds"):
        (root / built).mkdir(parents=True)
    return root


def test_offset_patch_puts_the_source_on_the_copy_alone(tmp_path):
    project = small_project(tmp_path / "project")
    copy = sensitivity.patched_copy(project, tmp_path / "copy", sensitivity.PATCHES / "ota1_offset.patch")
    patched = (copy / "cells/channel.spice").read_text()
    assert "Vos1 INP1 VCM_INT1 DC 2m" in patched
    assert "IBIAS1 INP1 CMS1" in patched
    assert "Vos1" not in (project / "cells/channel.spice").read_text()
    assert (copy / "build/rtl").is_dir()


def test_held_vcm_patch_fixes_the_source(tmp_path):
    project = small_project(tmp_path / "project")
    copy = sensitivity.patched_copy(project, tmp_path / "copy", sensitivity.PATCHES / "vcm_held.patch")
    assert "PWL(0 0 20n 1.65)" in (copy / "benches/channel_bench.spice").read_text()
    assert "{vdd/2}" in (project / "benches/channel_bench.spice").read_text()


def test_patch_that_does_not_apply_fails(tmp_path):
    project = small_project(tmp_path / "project")
    (project / "cells/channel.spice").write_text("* empty\n")
    with pytest.raises(MeasurementError):
        sensitivity.patched_copy(project, tmp_path / "copy", sensitivity.PATCHES / "ota1_offset.patch")
