import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cpu_report  # noqa: E402


def write_log(root, relative, text):
    path = root / relative / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# SUMS
def test_corners_add_up(tmp_path):
    write_log(tmp_path, "thiquad/spec/tdc/tt", "tdc.lsb_ps = 30\ncpu_s = 10.5\n")
    write_log(tmp_path, "thiquad/spec/tdc/ss", "cpu_s = 20\n")
    totals = cpu_report.collect(tmp_path)
    assert totals[("thiquad", "spec", "tdc")]["cpu_s"] == pytest.approx(30.5)
    assert totals[("thiquad", "spec", "tdc")]["runs"] == 2


def test_last_line_is_the_bench_total(tmp_path):
    write_log(tmp_path, "thiquad/spec/loop/tt", "cpu_s = 5\nrun_cpu_s = 99\ncpu_s = 700\n")
    assert cpu_report.collect(tmp_path)[("thiquad", "spec", "loop")]["cpu_s"] == 700


@pytest.mark.parametrize("first, second", [(100, 3000), (3000, 100)])
def test_largest_first_in_either_order(tmp_path, first, second):
    write_log(tmp_path, "thiquad/spec/quad/tt", f"cpu_s = {first}\n")
    write_log(tmp_path, "thiquad/spec/flow/tt", f"cpu_s = {second}\n")
    rows = cpu_report.table(cpu_report.collect(tmp_path)).splitlines()
    largest = "quad" if first > second else "flow"
    assert f"| {largest} |" in rows[2]
    assert rows[-1].startswith("| all | | | 2 | 3100 |")


# FAILURES
def test_log_without_figure_is_listed(tmp_path):
    write_log(tmp_path, "thiquad/spec/bias/ff", "bias.starts = 1\n")
    totals = cpu_report.collect(tmp_path)
    assert totals[("thiquad", "spec", "bias")]["runs"] == 0
    assert "no cpu_s line in" in cpu_report.table(totals)


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path, "thiquad/spec/dco/tt", "cpu_s = 1.2.3\n")
    with pytest.raises(cpu_report.ReportError):
        cpu_report.collect(tmp_path)


def test_missing_folder_fails(tmp_path):
    sys.argv = ["cpu_report.py", str(tmp_path / "none")]
    assert cpu_report.main() == 1


def test_shallow_log_keeps_its_folders(tmp_path):
    write_log(tmp_path, "thiquad/faults", "cpu_s = 4\n")
    assert cpu_report.collect(tmp_path)[("thiquad", "faults", "")]["cpu_s"] == 4
