import csv
import math
import sys
from pathlib import Path

import pytest
from matplotlib import image

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch_sweep  # noqa: E402

GOOD = {"trimmed_deg": 0.4153, "untrimmed_deg": 4.807, "duty_pct": 51.24, "duty_i_pct": 51.17, "duty_q_pct": 50.09,
        "trim_code": 79, "trim_fail": 0, "cpu_s": 116.5}
EXTRACTED = "* divider, extracted by Magic\n.subckt divider vdd vss ck ckb i ib q qb\n.ends divider\n"
LIMITS = {"trimmed_deg": (None, 2), "duty_pct": (48, 52), "duty_i_pct": (48, 52), "duty_q_pct": (48, 52)}


def write_sample(out, sample, figures=GOOD, corner="sf", extra="", header=None, cells=EXTRACTED):
    folder = mismatch_sweep.sample_folder(out, corner, sample)
    folder.mkdir(parents=True)
    text = f"* {corner} sample {sample}\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n"
    (folder / "header.spice").write_text(text if header is None else header)
    lines = [f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}" for name, value in figures.items()]
    (folder / "command.log").write_text("f_dco_mhz = 1200\n" + "\n".join(lines) + "\n" + extra)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    return folder


# LIMITS
def test_limits_are_the_locked_rows():
    limits = mismatch_sweep.row_limits()
    assert limits == {"trimmed_deg": (None, 2), "duty_pct": (48, 52), "duty_i_pct": (48, 52), "duty_q_pct": (48, 52)}


def test_limits_without_the_row_raise(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "duty_mismatch"\nfigure = "quad.duty_pct"\nmin = 48\nmax = 52\n')
    with pytest.raises(mismatch_sweep.SweepError, match="quad_trimmed_mismatch"):
        mismatch_sweep.row_limits(path)


def test_corner_settings():
    assert mismatch_sweep.corner_settings("sf")["process"] == "sf"
    with pytest.raises(mismatch_sweep.SweepError):
        mismatch_sweep.corner_settings("nowhere")


# ONE SAMPLE
def test_sample_known_answer(tmp_path):
    folder = write_sample(tmp_path, 3)
    figures = mismatch_sweep.read_sample(folder, "sf", 3)
    assert figures["trimmed_deg"] == pytest.approx(0.4153)
    assert figures["duty_q_pct"] == pytest.approx(50.09)
    assert figures["trim_code"] == 79
    assert figures["netlist"] == "extracted layout"


def test_schematic_divider_is_named(tmp_path):
    folder = write_sample(tmp_path, 1, cells=".subckt divider vdd vss ck ckb i ib q qb\n.ends\n")
    assert mismatch_sweep.read_sample(folder, "sf", 1)["netlist"] == "schematic"


def test_crashed_sample_raises_with_its_reason(tmp_path):
    figures = {name: value for name, value in GOOD.items() if name not in ("trimmed_deg", "cpu_s")}
    folder = write_sample(tmp_path, 1, figures, extra="quad: the chain run ended before 40.0 ns\n")
    with pytest.raises(mismatch_sweep.SweepError, match="no trimmed_deg.*chain run ended"):
        mismatch_sweep.read_sample(folder, "sf", 1)


@pytest.mark.parametrize("value", ["nan", "0.4.1", "inf", "--"])
def test_garbled_figure_raises(tmp_path, value):
    folder = write_sample(tmp_path, 1, GOOD | {"duty_i_pct": value})
    with pytest.raises(mismatch_sweep.SweepError, match="duty_i_pct"):
        mismatch_sweep.read_sample(folder, "sf", 1)


def test_figure_printed_twice_raises(tmp_path):
    folder = write_sample(tmp_path, 1, extra="trimmed_deg = 0.9\n")
    with pytest.raises(mismatch_sweep.SweepError, match="trimmed_deg 2 times"):
        mismatch_sweep.read_sample(folder, "sf", 1)


@pytest.mark.parametrize("header", ["* sf sample 2\n.param MC_MM_SWITCH=1\n", "* tt sample 1\n.param MC_MM_SWITCH=1\n",
                                    "* sf sample 1\n.param MC_MM_SWITCH=0\n", ""])
def test_wrong_header_raises(tmp_path, header):
    folder = write_sample(tmp_path, 1, header=header)
    with pytest.raises(mismatch_sweep.SweepError, match="header"):
        mismatch_sweep.read_sample(folder, "sf", 1)


def test_missing_files_raise(tmp_path):
    folder = write_sample(tmp_path, 1, cells=None)
    with pytest.raises(mismatch_sweep.SweepError, match="cells.spice"):
        mismatch_sweep.read_sample(folder, "sf", 1)
    (folder / "command.log").unlink()
    with pytest.raises(mismatch_sweep.SweepError, match="command.log"):
        mismatch_sweep.read_sample(folder, "sf", 1)
    with pytest.raises(mismatch_sweep.SweepError, match="never started"):
        mismatch_sweep.read_sample(tmp_path / "absent", "sf", 1)


# STATISTICS
def test_statistics_known_answer():
    stats = mismatch_sweep.statistics_of([49.0, 51.0, 53.0], 50.0, 48, 52)
    assert stats["count"] == 3
    assert stats["mean"] == pytest.approx(51.0)
    assert stats["sigma"] == pytest.approx(2.0)
    assert stats["worst"] == 53.0
    assert stats["misses"] == 1


@pytest.mark.parametrize("values", [[47.5, 52.3], [52.3, 47.5]])
def test_worst_duty_is_furthest_from_half_in_either_order(values):
    assert mismatch_sweep.statistics_of(values, 50.0, 48, 52)["worst"] == 47.5


@pytest.mark.parametrize("values", [[0.3, 1.7], [1.7, 0.3]])
def test_worst_quadrature_is_the_largest_in_either_order(values):
    stats = mismatch_sweep.statistics_of(values, 0.0, None, 2)
    assert stats["worst"] == 1.7
    assert stats["misses"] == 0


def test_bars_are_inclusive():
    assert mismatch_sweep.statistics_of([48.0, 52.0, 2.0], 50.0, 48, 52)["misses"] == 1
    assert mismatch_sweep.statistics_of([2.0, 2.0001], 0.0, None, 2)["misses"] == 1


def test_one_sample_has_no_sigma_and_none_is_empty():
    assert math.isnan(mismatch_sweep.statistics_of([0.5], 0.0)["sigma"])
    assert mismatch_sweep.statistics_of([], 0.0)["count"] == 0


def test_statistics_of_a_non_number_raise():
    with pytest.raises(mismatch_sweep.SweepError):
        mismatch_sweep.statistics_of([0.5, math.nan], 0.0)


# SWEEP
def test_failed_sample_is_counted_not_dropped(tmp_path):
    write_sample(tmp_path, 1)
    write_sample(tmp_path, 3, GOOD | {"duty_pct": 52.4})
    results = mismatch_sweep.read_sweep(tmp_path, "sf", 3)
    assert [sample for sample, _, _ in results] == [1, 2, 3]
    assert results[1][1] is None and "never started" in results[1][2]
    summary = mismatch_sweep.summarize(results, LIMITS)
    assert summary["duty_pct"]["count"] == 2
    assert mismatch_sweep.verdict(results, summary, LIMITS) == (False, 1, {"duty_pct": 1})


def test_verdict_passes_only_a_clean_sweep(tmp_path):
    for sample in (1, 2):
        write_sample(tmp_path, sample, GOOD | {"trimmed_deg": 0.1 * sample})
    results = mismatch_sweep.read_sweep(tmp_path, "sf", 2)
    assert mismatch_sweep.verdict(results, mismatch_sweep.summarize(results, LIMITS), LIMITS) == (True, 0, {})


def run_main(monkeypatch, tmp_path, samples):
    plot = tmp_path / "plot.png"
    monkeypatch.setattr(sys, "argv", ["mismatch_sweep.py", str(tmp_path), "--corner", "sf", "--samples", str(samples),
                                      "--plot", str(plot), "--run", "test run"])
    return mismatch_sweep.main(), plot


def test_whole_sweep_writes_summary_table_and_plot(monkeypatch, tmp_path, capsys):
    write_sample(tmp_path, 1)
    write_sample(tmp_path, 2, GOOD | {"trimmed_deg": 2.3, "duty_q_pct": 47.1, "cpu_s": 120.5})
    write_sample(tmp_path, 3, {name: value for name, value in GOOD.items() if name != "cpu_s"})
    status, plot = run_main(monkeypatch, tmp_path, 3)
    out = capsys.readouterr().out
    assert status == 1
    assert "2 read, 1 failed" in out and "sample 3 failed" in out
    assert "trimmed_deg in 1" in out and "duty_q_pct in 1" in out
    assert "237 s over 2 samples" in out
    with open(tmp_path / mismatch_sweep.TABLE) as file:
        rows = list(csv.DictReader(file))
    assert [row["sample"] for row in rows] == ["1", "2", "3"]
    assert rows[1]["trimmed_deg"] == "2.3" and rows[2]["trimmed_deg"] == "" and "cpu_s" in rows[2]["error"]
    assert plot.stat().st_size < 100_000
    assert image.imread(plot).shape[:2] == (500, 800)


def test_clean_sweep_exits_zero(monkeypatch, tmp_path):
    for sample in (1, 2):
        write_sample(tmp_path, sample, GOOD | {"duty_i_pct": 50.5 + 0.5 * sample})
    assert run_main(monkeypatch, tmp_path, 2)[0] == 0


def test_sweep_with_nothing_read_still_plots_and_fails(monkeypatch, tmp_path):
    status, plot = run_main(monkeypatch, tmp_path, 2)
    assert status == 1 and plot.is_file()
