import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
sys.path.append(str(ROOT / "tests/cocotb"))
import logic  # noqa: E402
import run as runner  # noqa: E402

from model import params  # noqa: E402
from model.coldstart import ColdStartError, cold_start  # noqa: E402

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="first" classname="sequencer_cases" time="1.0"/>
    <testcase name="second" classname="sequencer_cases" time="1.0">
      <failure message="no lock"/>
    </testcase>
    <testcase name="third" classname="sequencer_cases" time="1.0">
      <skipped/>
    </testcase>
  </testsuite>
</testsuites>
"""


def test_verdicts_of_passed_failed_and_skipped_cases(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert runner.verdicts(path) == {"first": True, "second": False, "third": False}


def test_verdicts_refuse_missing_garbled_and_empty_results(tmp_path):
    with pytest.raises(runner.CaseError):
        runner.verdicts(tmp_path / "absent.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text(RESULTS[: len(RESULTS) // 2])
    with pytest.raises(runner.CaseError):
        runner.verdicts(garbled)
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites/>")
    with pytest.raises(runner.CaseError):
        runner.verdicts(empty)


def test_unknown_outputs_line():
    assert logic.unknown_outputs("PASS x\nunknown_outputs = 3\nPASS tb_reset\n") == 3
    assert logic.unknown_outputs("unknown_outputs = 0\n") == 0
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("PASS tb_reset\n")
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("unknown_outputs = 1\nunknown_outputs = 0\n")
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("unknown_outputs = many\n")


def test_cold_start_of_the_nominal_plant(tmp_path):
    fit = params.nominal()
    result = cold_start(fit, tmp_path / "nominal", seed=2)
    assert result["states"] == ["RESET", "BAND", "FREQ", "TRACK", "GAIN", "TRACK", "TRIM", "LOCK"]
    assert 5e-6 < result["time_to_lock_s"] < 40e-6
    assert result["k"] == pytest.approx(fit.loop_gain(result["coarse"]), rel=0.15)
    # kp = alpha / K and ki = beta / K with alpha = 22/256 and beta = 15/8192, in fine codes per LSB
    # and 16 fractional bits
    assert result["kp_raw"] == pytest.approx(22 / 256 / result["k"] * 65536, rel=0.01)
    assert result["ki_raw"] == pytest.approx(15 / 8192 / result["k"] * 65536, rel=0.02)
    assert not (result["band_fail"] or result["acq_fail"] or result["trim_fail"])
    # no skew and no offset: the null sits at the neutral code
    assert abs(result["trim"] - 128) <= 1


def test_cold_start_without_feedback_raises(tmp_path):
    fit = replace(params.nominal(), divider_low_hz=5e9, divider_high_hz=6e9)
    with pytest.raises(ColdStartError):
        cold_start(fit, tmp_path / "dead")
