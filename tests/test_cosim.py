import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/cases/cosim_check.sp"


def word(values, prefix, width):
    return sum((values[f"{prefix}{k}"] > 0.9) << k for k in range(width))


@pytest.fixture(scope="module")
def outputs():
    if not (ROOT / "build/rtl/thiquad_cosim").exists():
        pytest.fail("build/rtl/thiquad_cosim is missing: run make rtl first")
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr[-400:]
    return spicerun.measures(done.stdout)


def test_presets_reach_the_outputs_in_order(outputs):
    assert outputs["en"] > 0.9
    assert word(outputs, "c", 5) == 20
    assert word(outputs, "f", 8) == 150
    assert word(outputs, "r", 7) == 70
    assert word(outputs, "m", 4) == 10
    assert outputs["chop"] < 0.9


def test_lock_with_a_centred_tdc(outputs):
    assert outputs["lock"] > 0.9
