import re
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
    assert word(outputs, "r", 8) == 170
    assert word(outputs, "m", 4) == 10
    assert outputs["chop"] < 0.9


def test_lock_with_a_centred_tdc(outputs):
    assert outputs["lock"] > 0.9


# LATE SATURATED EDGE
sys.path.insert(0, str(ROOT / "tests/cases"))
import cosim_late_edge  # noqa: E402

LATE_DECK = ROOT / "tests/cases/cosim_late_edge.sp"


def cycle_lines(log):
    rows = [{key: int(value) for key, value in re.findall(r"(\w+)=(-?\d+)", match)}
            for match in re.findall(r"cycle=\d+(?: \w+=-?\d+)+", log)]
    if not rows:
        raise ValueError("the log holds no cycle line")
    return rows


def lateness(rows, stops):
    """Each sample's feedback edge, late (positive) or early against the reference edge it is paired
    with; edges are paired one to one from the first sample after the detector's baseline."""
    # a line's count and e are those of the TDC code registered at the rising edge it names,
    # which the next rising edge takes
    def edge_of(row):
        registered = row["t_ps"] * 1e-12
        ready = [k for k, stop in enumerate(stops) if stop + cosim_late_edge.TDC_DELAY < registered]
        return ready[-1] if ready else None

    first = next(row for row in rows if row["cycle"] == 3)
    k0 = edge_of(first)
    zero = cosim_late_edge.FIRST_RISE + 250e-12
    r0 = round((stops[k0] - zero) / cosim_late_edge.T_REF)
    found = []
    for row in rows:
        k = edge_of(row)
        if row["cycle"] < 3 or k is None:
            continue
        found.append((row, stops[k] - zero - (r0 + k - k0) * cosim_late_edge.T_REF))
    return found


@pytest.fixture(scope="module")
def late_rows():
    if not (ROOT / "build/rtl/thiquad_cosim").exists():
        pytest.fail("build/rtl/thiquad_cosim is missing: run make rtl first")
    done = subprocess.run(["ngspice", "-b", str(LATE_DECK)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr[-400:]
    return cycle_lines(done.stdout)


def test_late_deck_is_the_generator_output():
    assert LATE_DECK.read_text() == cosim_late_edge.deck()


def test_cycle_lines_refuse_a_log_without_them():
    with pytest.raises(ValueError):
        cycle_lines("no cycle lines here\n")
    assert cycle_lines("x cycle=4 t_ps=10 count=0 e=-8 diff=-1\n") == [
        {"cycle": 4, "t_ps": 10, "count": 0, "e": -8, "diff": -1}]


def test_edges_past_half_a_period_read_late(late_rows):
    samples = lateness(late_rows, cosim_late_edge.feedback_times())
    wrapped = [row for row, late in samples if row["count"] == 0 and late > 0]
    assert len(wrapped) >= 10
    assert all(late > 0 for _, late in samples)
    assert [row["cycle"] for row in wrapped if row["e"] != 7] == []


def test_first_wrap_comes_before_the_cycle_difference(late_rows):
    # the first count-0 sample of a late edge arrives while the synchronised difference is still 0
    first = next(row for row, late in lateness(late_rows, cosim_late_edge.feedback_times())
                 if row["count"] == 0 and late > 0)
    assert first["diff"] == 0 and first["e"] == 7
