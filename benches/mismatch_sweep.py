#!/usr/bin/env python3
import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import quadrature  # noqa: E402
import spicerun  # noqa: E402

LIMITS = spicerun.ROOT / "signoff/thiquad.limits.toml"
PLOT = spicerun.ROOT / "doc/plots/mismatch_sweep.png"
BENCH = "quad"
TABLE = "mismatch_sweep.csv"

# FIGURES OF THE QUAD BENCH
# cpu_s is the bench's last line, so a log that has it ran to its end.
FIGURES = ("trimmed_deg", "untrimmed_deg", "duty_pct", "duty_i_pct", "duty_q_pct", "trim_code", "trim_fail", "cpu_s")
CENTRES = {"trimmed_deg": 0.0, "untrimmed_deg": 0.0, "duty_pct": 50.0, "duty_i_pct": 50.0, "duty_q_pct": 50.0}
# Row duty_mismatch judges the worse period of I and Q; the mean duty of each takes its bars too.
ROWS = {"quad_trimmed_mismatch": ("trimmed_deg",), "duty_mismatch": ("duty_pct", "duty_i_pct", "duty_q_pct")}
PANELS = (("trimmed_deg", "trimmed quadrature error (deg)"),
          ("untrimmed_deg", "quadrature error at code 128 (deg)"),
          ("duty_i_pct", "I duty cycle at code 128 (%)"),
          ("duty_q_pct", "Q duty cycle at code 128 (%)"))
LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class SweepError(ValueError):
    pass


# LIMITS AND CORNER
def row_limits(path=LIMITS):
    """(min, max) of each row that judges a figure here; None where the row has no such bar."""
    with open(path, "rb") as file:
        rows = {row.get("name"): row for row in tomllib.load(file).get("spec", [])}
    limits = {}
    for name, figures in ROWS.items():
        row = rows.get(name)
        if row is None or row.get("figure") != f"{BENCH}.{figures[0]}":
            raise SweepError(f"{path} has no row {name} on {BENCH}.{figures[0]}")
        if row.get("min") is None and row.get("max") is None:
            raise SweepError(f"row {name} in {path} has no bar")
        limits.update(dict.fromkeys(figures, (row.get("min"), row.get("max"))))
    return limits


def corner_settings(name, path=LIMITS):
    with open(path, "rb") as file:
        found = [entry for entry in tomllib.load(file).get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise SweepError(f"{path} has {len(found)} corners named {name!r}")
    return found[0]


# ONE SAMPLE
def sample_folder(folder, corner, sample):
    return Path(folder) / "spec" / BENCH / f"{corner}_sample_{sample}"


def read_sample(folder, corner, sample):
    """The figures that one sample's run printed; SweepError if any is missing, repeated or not a number."""
    header = folder / "header.spice"
    if not header.is_file():
        raise SweepError(f"{folder} has no header.spice, so the run never started")
    text = header.read_text()
    if text.split("\n", 1)[0].strip() != f"* {corner} sample {sample}":
        raise SweepError(f"{header} is not the header of {corner} sample {sample}")
    if not re.search(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1\b", text):
        raise SweepError(f"{header} leaves mismatch off")

    log = folder / "command.log"
    if not log.is_file():
        raise SweepError(f"{folder} has no command.log")
    text = log.read_text(errors="replace")
    printed = {}
    for name, value in LINE.findall(text):
        printed.setdefault(name, []).append(value)
    figures = {}
    for name in FIGURES:
        values = set(printed.get(name, []))
        if not values:
            stopped = re.findall(r"(?m)^quad: (.*)$", text)
            raise SweepError(f"{log} prints no {name}" + (f" ({stopped[-1].strip()})" if stopped else ""))
        if len(values) > 1:
            raise SweepError(f"{log} prints {name} {len(values)} times with different values")
        try:
            number = float(values.pop())
        except ValueError:
            raise SweepError(f"{log}: {name} is not a number") from None
        if not math.isfinite(number):
            raise SweepError(f"{log}: {name} is {number}")
        figures[name] = number
    figures["netlist"] = divider_netlist(folder)
    return figures


def divider_netlist(folder):
    """Whether the run simulated the divider's extracted layout or its schematic."""
    if not (folder / "cells.spice").is_file():
        raise SweepError(f"{folder} has no cells.spice")
    text = (folder / "cells.spice").read_text(errors="replace")
    if re.search(r"(?im)^\*\s*divider, extracted", text):
        return "extracted layout"
    if re.search(r"(?im)^\.subckt\s+divider\b", text):
        return "schematic"
    raise SweepError(f"{folder / 'cells.spice'} holds no divider")


# THE SWEEP
def read_sweep(folder, corner, samples):
    """(sample, figures, error) for samples 1 to N; a sample that can't be read keeps its place with its error."""
    results = []
    for sample in range(1, samples + 1):
        try:
            results.append((sample, read_sample(sample_folder(folder, corner, sample), corner, sample), ""))
        except (SweepError, OSError) as error:
            results.append((sample, None, str(error)))
    return results


def statistics_of(values, centre, low=None, high=None):
    """Count, mean, sigma, worst (furthest from the centre) and misses of the bars."""
    values = [float(value) for value in values]
    if not all(map(math.isfinite, values)):
        raise SweepError("a statistic needs finite values")
    if not values:
        return {"count": 0, "mean": math.nan, "sigma": math.nan, "worst": math.nan, "misses": 0}
    misses = sum((low is not None and value < low) or (high is not None and value > high) for value in values)
    return {"count": len(values), "mean": statistics.fmean(values),
            "sigma": statistics.stdev(values) if len(values) > 1 else math.nan,
            "worst": quadrature.worst(values, centre), "misses": misses}


def summarize(results, limits):
    read = [figures for _, figures, _ in results if figures is not None]
    return {name: statistics_of([figures[name] for figures in read], centre, *limits.get(name, (None, None)))
            for name, centre in CENTRES.items()}


def bar_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "reported"


def outside_text(low, high):
    if low is not None and high is not None:
        return f"outside {low:g} to {high:g}"
    return f"above {high:g}" if high is not None else f"below {low:g}"


def report_lines(results, summary, limits, corner, folder):
    failed = [(sample, error) for sample, figures, error in results if figures is None]
    read = [figures for _, figures, _ in results if figures is not None]
    lines = [f"quad bench at {corner}, mismatch samples 1 to {len(results)} in {folder}: "
             f"{len(read)} read, {len(failed)} failed"]
    lines += [f"  sample {sample} failed: {error}" for sample, error in failed]
    lines.append(f"{'figure':<15}{'count':>6}{'mean':>9}{'sigma':>9}{'worst':>9}  {'limit':<12}{'misses':>6}")
    for name, stats in summary.items():
        judged = name in limits
        lines.append(f"{name:<15}{stats['count']:>6}{stats['mean']:>9.4g}{stats['sigma']:>9.3g}{stats['worst']:>9.4g}  "
                     f"{bar_text(*limits.get(name, (None, None))):<12}{stats['misses'] if judged else '':>6}")
    if read:
        codes = [int(figures["trim_code"]) for figures in read]
        cpu = sum(figures["cpu_s"] for figures in read)
        lines.append(f"trim codes {min(codes)} to {max(codes)}; trim_fail set in "
                     f"{sum(figures['trim_fail'] != 0 for figures in read)} of {len(read)} samples")
        lines.append(f"quad bench CPU time {cpu:.0f} s over {len(read)} samples, {cpu / len(read):.0f} s a sample")
    return lines


def verdict(results, summary, limits):
    failed = sum(figures is None for _, figures, _ in results)
    missing = {name: summary[name]["misses"] for name in limits if summary[name]["misses"]}
    return not failed and not missing and bool(results), failed, missing


def write_table(path, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["sample", *FIGURES, "divider", "error"])
        for sample, figures, error in results:
            values = [f"{figures[name]:.6g}" for name in FIGURES] + [figures["netlist"]] if figures else [""] * (len(FIGURES) + 1)
            writer.writerow([sample, *values, error])
    return path


# HISTOGRAMS
def draw(results, summary, limits, title):
    read = [figures for _, figures, _ in results if figures is not None]
    figure, grid = plt.subplots(2, 2, figsize=(8, 5), dpi=100)
    for axes, (name, label) in zip(grid.flat, PANELS):
        values = [figures[name] for figures in read]
        bars = [bar for bar in limits.get(name, ()) if bar is not None]
        if values:
            low, high = min(values + bars), max(values + bars)
            margin = 0.05 * (high - low) or 0.5
            axes.hist(values, bins=24, range=(low - margin, high + margin), color="tab:blue")
        else:
            axes.text(0.5, 0.5, "no sample read", ha="center", transform=axes.transAxes)
        for bar in bars:
            axes.axvline(bar, color="tab:red", ls="--", lw=1.0)
        stats = summary[name]
        misses = f", {stats['misses']} {outside_text(*limits[name])}" if name in limits else ""
        axes.set_title(f"mean {stats['mean']:.4g}, sigma {stats['sigma']:.2g}, worst {stats['worst']:.4g}{misses}", fontsize=7)
        axes.set_xlabel(label, fontsize=8)
        axes.set_ylabel("samples", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.grid(True, lw=0.3)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    return figure


def plot_title(run, corner, settings, samples, failed, netlist):
    where = f"{corner} ({settings['vdd']:g} V, {settings['temp']:g} C)"
    lost = f", {failed} of them failed" if failed else ""
    source = (f"simulated on the other blocks' schematics and the divider's {netlist}" if netlist
              else "no sample was read, so the netlists are not known")
    return (f"{run}: quad bench at {where}, {samples} fixed-seed mismatch samples{lost}\n"
            f"trim by detector and comparator, {source}; dashed: limits")


def main():
    parser = argparse.ArgumentParser(description="Summary and histograms of the quad bench's mismatch samples")
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--plot", default=str(PLOT))
    parser.add_argument("--run", default="benches/mismatch_sweep.py", help="the run named in the plot's title")
    args = parser.parse_args()
    if args.samples < 1:
        parser.error("--samples takes 1 or more")
    folder = Path(args.folder)

    limits = row_limits()
    settings = corner_settings(args.corner)
    results = read_sweep(folder, args.corner, args.samples)
    summary = summarize(results, limits)
    print("\n".join(report_lines(results, summary, limits, args.corner, folder)))
    print(f"wrote {write_table(folder / TABLE, results)}")

    netlists = {figures["netlist"] for _, figures, _ in results if figures is not None}
    if len(netlists) > 1:
        raise SweepError(f"the samples in {folder} simulated the divider's {' and '.join(sorted(netlists))}")
    netlist = netlists.pop() if netlists else None
    passed, failed, missing = verdict(results, summary, limits)
    figure = draw(results, summary, limits, plot_title(args.run, args.corner, settings, args.samples, failed, netlist))
    plot = Path(args.plot)
    plot.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(plot)
    plt.close(figure)
    print(f"wrote {plot}")

    if passed:
        print(f"every one of {args.samples} samples met the limits")
        return 0
    misses = ", ".join(f"{name} in {count}" for name, count in missing.items())
    print(f"not met: {failed} of {args.samples} samples failed" + (f"; limits missed by {misses}" if misses else ""))
    return 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, quadrature.MeasurementError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"mismatch_sweep: {error}", file=sys.stderr)
        sys.exit(1)
