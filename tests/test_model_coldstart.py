import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import coldstart  # noqa: E402

RESET, TRACK, LOCK = coldstart.RESET_STATE, coldstart.TRACK_STATE, 6


def records(states, first_sample=5, skip=None):
    found = []
    for edge, state in enumerate(states):
        sample = first_sample + edge + (1 if skip is not None and edge >= skip else 0)
        found.append({"sample": sample, "state": state, "fine": 100 + edge})
    return found


def test_alignment_starts_at_the_load_edge_and_ends_with_track():
    presented = list(range(1, 16)) * 2
    errors, codes = coldstart.aligned(records([RESET] * 3 + [TRACK] * 6 + [LOCK] * 2), presented)
    # the load edge is edge 3, which follows reference edge 5 + 3
    assert errors == [count - 8 for count in presented[8:14]]
    assert codes == [103, 104, 105, 106, 107, 108]


def test_alignment_stops_at_the_end_of_the_sequence():
    errors, codes = coldstart.aligned(records([RESET, TRACK, TRACK, TRACK, TRACK], first_sample=0), [8, 9, 10])
    assert errors == [1, 2]
    assert codes == [101, 102]


@pytest.mark.parametrize("states", [[RESET] * 5, [RESET, LOCK, TRACK]])
def test_alignment_refuses_a_logic_that_never_enters_track(states):
    with pytest.raises(coldstart.ColdStartError):
        coldstart.aligned(records(states), [8] * 20)


def test_alignment_refuses_a_skipped_reference_edge():
    with pytest.raises(coldstart.ColdStartError):
        coldstart.aligned(records([RESET, TRACK, TRACK, TRACK], skip=2), [8] * 20)


def test_saturated_counts_are_refused(tmp_path):
    for count in (0, 16):
        with pytest.raises(ValueError):
            coldstart.logic_codes(tmp_path, [8, count], 16, 3, 0, 40, 22, 15)
