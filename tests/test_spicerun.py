import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases/finger_width.sp"


def test_signoff_start_up_file_is_kept(monkeypatch, tmp_path):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert spicerun.environment()["SPICE_USERINIT_DIR"] == str(tmp_path)


def test_outside_signoff_the_kit_settings_are_given(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    folder = Path(spicerun.environment()["SPICE_USERINIT_DIR"])
    lines = (folder / ".spiceinit").read_text().splitlines()
    assert "set ngbehavior=hsa" in lines and "set num_threads=1" in lines


def test_four_fingers_carry_the_current_of_one(monkeypatch, tmp_path):
    # without the kit's settings the four-finger device carried a seventh of the current
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    deck = f".lib {spicerun.KIT_LIB} tt\n" + CASE.read_text().split("\n", 1)[1]
    log = spicerun.run("* finger width\n" + deck, tmp_path, "finger")
    found = spicerun.measures(log)
    assert found["four"] == pytest.approx(found["one"], rel=0.15)
    assert found["one"] == pytest.approx(1.06e-3, rel=0.1)


# SOLVER COUNTS
RUSAGE = (Path(__file__).resolve().parent / "cases/rusage_transient.log").read_text()


def test_solver_counts_of_a_transient():
    counts = spicerun.solver_counts("tran simulation interrupted\n" + RUSAGE)
    assert counts["timepoints"] == 13522
    assert counts["accepted"] == 10421
    assert counts["rejected"] == 3101
    assert counts["iterations"] == 51300
    assert counts["iterations_per_point"] == pytest.approx(51300 / 10421)


def test_solver_counts_refuse_a_missing_or_repeated_line():
    with pytest.raises(spicerun.SimulationError):
        spicerun.solver_counts(RUSAGE.replace("Rejected timepoints", "Refused timepoints"))
    with pytest.raises(spicerun.SimulationError):
        spicerun.solver_counts(RUSAGE + RUSAGE)
    with pytest.raises(spicerun.SimulationError):
        spicerun.solver_counts(RUSAGE.replace("Transient iterations = 51300", "Transient iterations = 5.1e4"))


def test_solver_counts_refuse_counts_that_do_not_add_up():
    with pytest.raises(spicerun.SimulationError):
        spicerun.solver_counts(RUSAGE.replace("Accepted timepoints = 10421", "Accepted timepoints = 13522"))
